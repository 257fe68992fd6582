"""Measurement errors."""


class MeasureError(Exception):
    """A figure cannot be measured; the message says why."""


class TableError(MeasureError):
    """A data table is missing or unreadable."""
