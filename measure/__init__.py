"""Measurements of the column readout, read by the benches' post scripts."""
