# Renlet

from .mos import FingeredMos
from .units import Length

__all__ = ["FingeredMos", "Length"]
