# Design rules used by the generators

# Values in nanometres, each named by the SkyWater periphery rule that sets it.

DIFFTAP_1 = 150      # diff and tap width
DIFFTAP_2 = 420      # transistor width
DIFFTAP_3 = 270      # diff to diff spacing
DIFFTAP_8 = 180      # n-well enclosure of p+ diff
DIFFTAP_9 = 340      # n+ diff to n-well spacing
DIFFTAP_10 = 180     # n-well enclosure of n+ tap
DIFFTAP_11 = 130     # p+ tap to n-well spacing

NWELL_1 = 840        # n-well width
NWELL_2A = 1270      # n-well spacing

POLY_1A = 150        # gate length
POLY_2 = 210         # poly spacing
POLY_4 = 75          # poly on field to diff spacing
POLY_7 = 250         # diff extension beyond gate
POLY_8 = 130         # gate extension beyond diff

LICON_1 = 170        # licon size
LICON_2 = 170        # licon spacing
LICON_5A = 40        # diff enclosure of licon
LICON_5C = 60        # diff enclosure of licon, one pair of sides
LICON_7 = 120        # tap enclosure of licon, one pair of sides
LICON_8 = 50         # poly enclosure of licon
LICON_8A = 80        # poly enclosure of licon, one pair of sides
LICON_11 = 55        # diff licon to gate spacing
LICON_14 = 190       # poly licon to diff spacing
LICON_15 = 100       # npc enclosure of poly licon

NPC_1 = 270          # npc width

NSD_PSD_5 = 125      # implant enclosure of diff and tap
NSD_PSD_1 = 380      # implant width
NSD_PSD_2 = 380      # implant spacing

LI_1 = 170           # li1 width
LI_3 = 170           # li1 spacing
LI_5 = 80            # li1 enclosure of licon, one pair of sides
LI_6 = 56100         # li1 area, nm2

CT_1 = 170           # mcon size
CT_2 = 190           # mcon spacing

MET1_1 = 140         # met1 width
MET1_2 = 140         # met1 spacing
MET1_4 = 30          # met1 enclosure of mcon
MET1_5 = 60          # met1 enclosure of mcon, one pair of sides
MET1_6 = 83000       # met1 area, nm2

VIA_1A = 150         # via size
VIA_2 = 170          # via spacing
VIA_4A = 55          # met1 enclosure of via
VIA_5A = 85          # met1 enclosure of via, one pair of sides

MET2_1 = 140         # met2 width
MET2_2 = 140         # met2 spacing
MET2_4 = 55          # met2 enclosure of via
MET2_5 = 85          # met2 enclosure of via, one pair of sides
MET2_6 = 67600       # met2 area, nm2

VIA2_1A = 200        # via2 size
VIA2_2 = 200         # via2 spacing
MET3_1 = 300         # met3 width
MET3_2 = 300         # met3 spacing
MET3_6 = 240000      # met3 area, nm2

VIA3_1 = 200         # via3 size
VIA3_2 = 200         # via3 spacing
MET4_1 = 300         # met4 width
MET4_3 = 65          # met4 enclosure of via3

CAPM_1 = 1000        # capm width
CAPM_2A = 840        # capm spacing
CAPM_2B = 1200       # bottom plate spacing
CAPM_3 = 140         # met3 enclosure of capm
CAPM_4 = 140         # capm enclosure of via3
CAPM_11 = 1340       # capm to other met3

LU_2 = 15000         # n+ diff to p+ tap distance
LU_3 = 15000         # p+ diff to n+ tap distance
