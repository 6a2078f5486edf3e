"""Lookup tables of the kit's transistors, swept with ngspice, and lookups in them."""

from .grid import CORNERS, DEVICES, TEMPERATURES, LutError
