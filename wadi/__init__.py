"""Fingerprint statistics and waveform measurements for wadi-print."""
