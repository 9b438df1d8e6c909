"""Figures of the regulator's benches, from ngspice wrdata files."""
