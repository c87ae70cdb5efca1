"""Sizing of transconductor-C ladder filters on IHP SG13G2."""

__version__ = "0.1.0"
