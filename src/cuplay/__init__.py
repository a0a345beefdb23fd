"""Parameterised SKY130 layout primitives and the analog blocks built from them."""
