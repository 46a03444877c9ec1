"""Measurement errors."""


class MeasureError(ValueError):
    """An input that cannot give a trustworthy figure."""
