"""Sizing, drawing and characterisation of binary current dividers on IHP SG13G2."""

import sys

__version__ = "0.1.0"


class LadderError(Exception):
    """An error that the command line reports in one line, without a traceback."""


def progress(message):
    """A line on stderr for a step that takes more than a few seconds."""
    print(f"ladder_sizer: {message}", file=sys.stderr, flush=True)
