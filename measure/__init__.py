"""Measurements and simulation helpers of the 16 Gb/s die-to-die lane."""
