"""cideq: clock-divider cells and checks for IHP SG13G2."""
