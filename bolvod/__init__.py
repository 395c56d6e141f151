"""gm/ID and mismatch sizing of analog blocks on SKY130."""

__version__ = "0.1.0"
