"""Cadris: sizing and capacitor-array compiler for redundant SAR converters on SKY130."""

__version__ = "0.1.0"
