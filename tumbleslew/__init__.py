"""Analog layout primitives for SKY130 and the slew-compensated output driver built from them."""
