"""Sizing tool for class-F PA driver stages on IHP SG13G2."""

__version__ = "0.1.0"
