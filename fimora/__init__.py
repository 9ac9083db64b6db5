"""fimora: PLL/TDC timing cells for IHP SG13G2, generated from the kit's own rule values."""
__version__ = "0.1.0"
