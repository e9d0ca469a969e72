"""Checks and measurements on built cells."""
