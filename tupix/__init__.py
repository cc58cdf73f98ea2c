"""Tupix measurement code: ngspice raw files, the readout formula, its fit and the conversion benches."""
