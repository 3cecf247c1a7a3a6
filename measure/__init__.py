"""Measurement code for the Punzel channel benches."""

ELECTRON = 1.602e-19


class MeasurementError(Exception):
    """A record that can't give the figure: missing, garbled, or not showing what is measured."""
