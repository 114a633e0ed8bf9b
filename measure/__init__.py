"""Measurements on ngspice waveforms for the folded mixer benches."""
