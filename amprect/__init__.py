"""Matched layout primitives for SKY130 and the UHF harvesting front end built from them."""

__version__ = "0.1.0"
