"""Active-inductor band-pass front end for IHP SG13G2."""

__version__ = "0.1.0"
