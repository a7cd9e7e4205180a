"""Sizing as code: hand estimates that set the sizes the generators and templates read."""
