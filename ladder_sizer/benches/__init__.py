"""Testbenches: a module and a Jinja2 circuit template for each, with a short template for each analysis."""

import importlib

from .. import LadderError


class BenchError(LadderError):
    pass


# signoff's benches of the whole divider, each a module with write_deck() and figures()
SIGNOFF_BENCHES = ("linearity", "compliance", "headroom", "settling", "bias")


def module(name):
    """The module of one of signoff's benches."""
    if name not in SIGNOFF_BENCHES:
        raise BenchError(f"there is no signoff bench {name!r}; the benches are {', '.join(SIGNOFF_BENCHES)}")
    return importlib.import_module(f"{__name__}.{name}")

