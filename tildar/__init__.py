"""Measurements, fits and netlist tools of the Tildar clock multiplier."""
