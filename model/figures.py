"""Figures that a bench prints as 'name = value' lines"""

import math
import re

from model.loop import ModelError

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    """The named figures of a bench's output; a figure that is missing, given twice or not a finite
    number is an error, never a zero."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise ModelError(f"figure {name} is given twice")
        try:
            value = float(word)
        except ValueError:
            raise ModelError(f"figure {name} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"figure {name} is not finite: {word!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"figures missing: {', '.join(missing)}")
    return found
