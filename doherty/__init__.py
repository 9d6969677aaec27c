"""Sizing tool for the 28 GHz Doherty stage on IHP SG13G2."""
