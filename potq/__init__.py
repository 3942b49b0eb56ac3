"""Measurement code of the POTQ testbenches."""


class MeasureError(ValueError):
    """A record or a result that cannot give a figure."""
