"""Wader: matched layout primitives for sky130A and a trimmed R-2R ladder core."""
