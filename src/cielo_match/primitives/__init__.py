"""MOS primitives."""
from .cascode import CascodeStack
from .mirror import MirrorArray, Unit
from .mos import Mos
from .pair import DiffPair
from .ring import GuardRing

__all__ = ["CascodeStack", "DiffPair", "GuardRing", "MirrorArray", "Mos", "Unit"]
