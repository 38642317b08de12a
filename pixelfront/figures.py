import math
import re

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*(?:at=.*)?$")


class MissingFigure(Exception):
    pass


def read_figures(text, names):
    """Last value printed as 'name = number' for each name; every name must be there."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise MissingFigure(f"{match.group(1)}: unreadable value {match.group(2)!r}") from error
        if not math.isfinite(value):
            raise MissingFigure(f"{match.group(1)}: value {value}")
        found[match.group(1)] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise MissingFigure("not printed: " + ", ".join(missing))
    return found
