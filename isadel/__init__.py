"""Sizing, netlists and layout of DLL control cores on SKY130."""

__version__ = "0.1.0"
