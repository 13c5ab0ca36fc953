"""Measurements on ngspice results for the scion-therm benches."""
