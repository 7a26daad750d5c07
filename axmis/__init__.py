"""Backscattering mismatch characterisation of sky130 transistors."""

__version__ = "0.1.0"
