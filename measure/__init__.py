"""Measurements on ngspice results: two-tone IIP3, gm3 by finite differences, noise figure."""
