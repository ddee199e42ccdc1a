"""SKY130 standard cells for bit-sliced arithmetic."""

__version__ = "0.1.0"
