"""Measurement code for the EAM driver benches."""
