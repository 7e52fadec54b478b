"""Radmote bench measurements and channel model."""
