"""Measurement code for the SAR ADC benches."""
