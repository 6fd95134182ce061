"""Hodex converter: measurements on ngspice raw files."""
