# Renlet

from .primitives import FingeredMos
from .units import Length

__all__ = ["FingeredMos", "Length"]
