"""Liftia small-signal and noise model, and the measurement code of its benches."""
