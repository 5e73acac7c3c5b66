"""Sizing, drawing and characterisation of binary current dividers on IHP SG13G2."""

__version__ = "0.1.0"


class LadderError(Exception):
    """An error that the command line reports in one line, without a traceback."""
