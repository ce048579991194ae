"""Measurement code called by the benches: spectra, loop gain, intercepts."""
