"""Primitives: each returns a Block (cell, ports, subcircuit, placement record)."""
from .mos import Mos
from .pair import DiffPair
from .ring import GuardRing

__all__ = ["DiffPair", "GuardRing", "Mos"]
