"""Folded-cascode OTA: specification, sizing and netlist."""
