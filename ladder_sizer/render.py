import contextlib
import os
import tempfile
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"

environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(TEMPLATES)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


def render(template, **context):
    return environment.get_template(template).render(**context)


@contextlib.contextmanager
def atomic_file(path, mode="w"):
    """A stream whose file appears at path only once the block ends without an error."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, mode) as stream:
            yield stream
        # mkstemp makes the file private
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def write_atomic(path, text):
    """Write text to path through a temporary file, so a failure leaves no half-written file."""
    with atomic_file(path) as stream:
        stream.write(text)
    return Path(path)


def um(value):
    """A length in um as SPICE text, rounded to the 5 nm grid."""
    return f"{round(value / 0.005) * 0.005:.3f}".rstrip("0").rstrip(".") + "u"


def rst_table(header, rows):
    """A reStructuredText simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


environment.globals["rst_table"] = rst_table
environment.filters["g"] = lambda value: f"{value:g}"
