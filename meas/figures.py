# Figure lines

import re
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
RUN_ERROR = re.compile(r"^\s*(error|fatal)\b|failed!|timestep too small|aborted", re.IGNORECASE)


class FigureError(Exception):
    """A log or parameter file that cannot give the asked figures."""


def parse_figures(text):
    """Return {name: [values]} of the "name = number" lines and the error lines of a log.

    Names that begin with raw_ are a bench's intermediate measures and are left out.
    """
    figures = {}
    errors = []
    for line in text.splitlines():
        if RUN_ERROR.search(line):
            errors.append(line.strip())
        match = FIGURE.match(line)
        if match and not match.group(1).startswith("raw_"):
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures, errors


def read_figures(path):
    """Return {name: value} of a log or parameter file, the last value of each name."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    figures, _ = parse_figures(path.read_text(errors="replace"))
    return {name: values[-1] for name, values in figures.items()}


def figure(figures, name, source):
    """Return one figure, failing with the source's name when it is missing."""
    if name not in figures:
        raise FigureError(f"{source} printed no {name}")
    return figures[name]


def write_figures(path, figures, units=None):
    """Write figures as "name = value" lines, with a unit comment where given."""
    units = units or {}
    lines = []
    for name, value in figures.items():
        unit = units.get(name)
        lines.append(f"{name} = {value:.8g}" + (f"  ({unit})" if unit else ""))
    Path(path).write_text("\n".join(lines) + "\n")
