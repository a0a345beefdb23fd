"""Analog blocks built from the primitives."""
