"""Measurement and model code of the caduceusref bandgap reference."""
