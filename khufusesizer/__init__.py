"""Sizing and checking of differential paired eFuse OTP arrays on IHP SG13G2."""

__version__ = "0.1.0"
