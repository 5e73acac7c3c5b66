"""Testbenches: a module and a Jinja2 circuit template for each, with a short template for each analysis."""

from .. import LadderError


class BenchError(LadderError):
    pass
