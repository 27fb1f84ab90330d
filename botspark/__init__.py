"""Waveform measurements for the botspark impulse generator benches."""
