"""Figures printed as `name = number`, read back from a log (ngspice's, a post script's, a command bench's)."""
from __future__ import annotations

import math
import re


class FigureError(ValueError):
    """A figure that was not printed, or a line of it that does not hold one finite number."""


def read_figures(text: str, names, once: bool = False) -> dict[str, float]:
    """The value of each name, the last one where it is printed more than once (with once, a name printed
    twice raises).

    Every line that starts with `name =` must hold one finite number after the sign: a repeated line that
    is garbled, or a failed measure that printed a word, raises FigureError, as does a name not printed.
    """
    out = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}[ \t]*=(.*)$", text, re.M)
        if not found:
            raise FigureError(f"'{name}' was not printed")
        if once and len(found) > 1:
            raise FigureError(f"'{name}' was printed {len(found)} times")
        for value in found:
            try:
                x = float(value.strip())
            except ValueError:
                raise FigureError(f"'{name}' printed as '{value.strip()}', not a number") from None
            if not math.isfinite(x):
                raise FigureError(f"'{name}' printed as {value.strip()}")
            out[name] = x
    return out


def figure(text: str, name: str) -> float:
    """The one figure `name` of the log, as read_figures reads it."""
    return read_figures(text, [name])[name]
