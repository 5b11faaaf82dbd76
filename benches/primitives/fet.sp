* fet: gallery transistors against the kit device of the same size
* Each extracted cell sits beside a kit device line of the same W, L and
* fingers. Gate and drain are 0.9 V from the source for both polarities.

Vdd vdd 0 {vdd}
Vgn gn 0 0.9
Vgp gp vdd -0.9

* nfet cells and their kit twins
Vn1 dn1 0 0.9
Xn1 dn1 gn 0 0 nfet_w1_l0p15_f1_c2
Vk1 dk1 0 0.9
Xk1 dk1 gn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=1

Vn2 dn2 0 0.9
Xn2 dn2 gn 0 0 nfet_w2_l1_f4
Vk2 dk2 0 0.9
Xk2 dk2 gn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 m=4

Vn3 dn3 0 0.9
Xn3 dn3 gn 0 0 nfet_w4_l4_f2
Vk3 dk3 0 0.9
Xk3 dk3 gn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 m=2

Vn4 dn4 0 0.9
Xn4 dn4 gn 0 0 nfet_w2_l1_f4_ring
Vk4 dk4 0 0.9
Xk4 dk4 gn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 m=4

* pfet cells and their kit twins
Vp1 dp1 0 {vdd-0.9}
Xp1 dp1 gp vdd vdd pfet_w1_l0p15_f1_c2
Vq1 dq1 0 {vdd-0.9}
Xq1 dq1 gp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=1

Vp2 dp2 0 {vdd-0.9}
Xp2 dp2 gp vdd vdd pfet_w2_l1_f4
Vq2 dq2 0 {vdd-0.9}
Xq2 dq2 gp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 m=4

Vp3 dp3 0 {vdd-0.9}
Xp3 dp3 gp vdd vdd pfet_w4_l4_f2
Vq3 dq3 0 {vdd-0.9}
Xq3 dq3 gp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 m=2

Vp4 dp4 0 {vdd-0.9}
Xp4 dp4 gp vdd vdd pfet_w2_l1_f4_ring
Vq4 dq4 0 {vdd-0.9}
Xq4 dq4 gp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 m=4

.control
op
let ratio = vector(8)
let ratio[0] = i(vn1) / i(vk1)
let ratio[1] = i(vn2) / i(vk2)
let ratio[2] = i(vn3) / i(vk3)
let ratio[3] = i(vn4) / i(vk4)
let ratio[4] = i(vp1) / i(vq1)
let ratio[5] = i(vp2) / i(vq2)
let ratio[6] = i(vp3) / i(vq3)
let ratio[7] = i(vp4) / i(vq4)
let current = vector(8)
let current[0] = i(vk1)
let current[1] = i(vk2)
let current[2] = i(vk3)
let current[3] = i(vk4)
let current[4] = i(vq1)
let current[5] = i(vq2)
let current[6] = i(vq3)
let current[7] = i(vq4)
let cell = 0
foreach name nfet_w1_l0p15_f1_c2 nfet_w2_l1_f4 nfet_w4_l4_f2 nfet_w2_l1_f4_ring pfet_w1_l0p15_f1_c2 pfet_w2_l1_f4 pfet_w4_l4_f2 pfet_w2_l1_f4_ring
  let value = ratio[cell]
  let amps = abs(current[cell])
  echo "cell $name kit current $&amps A"
  echo "id_ratio = $&value"
  let cell = cell + 1
end
.endc
.end
