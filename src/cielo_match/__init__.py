"""cielo-match: matched SKY130 structures drawn on klayout.db from the library's own layer map."""
__version__ = "0.1.0"
