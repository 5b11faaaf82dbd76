# Layout primitives

from .mos import MAX_FINGER_W_NM, MAX_FINGERS, FingeredMos

__all__ = ["FingeredMos", "MAX_FINGERS", "MAX_FINGER_W_NM"]
