"""Sizing and layout of low-clock-power flip-flops on the 3.36 um HatchSite row of IHP SG13G2."""

__version__ = "0.1.0"
