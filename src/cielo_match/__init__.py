"""Matched SKY130 structures on klayout.db."""
__version__ = "0.1.0"
