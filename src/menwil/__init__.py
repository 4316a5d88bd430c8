"""Menwil: a compiler of multi-channel Wilkinson ADCs on SKY130."""

__version__ = "0.1.0"
