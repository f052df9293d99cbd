"""Waveform measurements for the Appvane benches."""
