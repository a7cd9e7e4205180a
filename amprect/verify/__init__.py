"""Geometry report and layout invariants, read back from the GDS that Magic wrote."""
