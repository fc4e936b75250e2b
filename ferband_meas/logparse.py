"""Figures from ngspice logs."""

import math
import os
import re

from ferband_meas.checks import MeasureError

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
NOT_FINITE = re.compile(r"[-+]?(?:nan|inf|infinity)", re.IGNORECASE)
FAILURE = re.compile(r"\b(?:failed|error)\b", re.IGNORECASE)
SAME_VALUE = 1e-5


def read_figures(path_or_text, names):
    """Return {name: value} for each asked name from `name = number` lines of a log."""
    text, source = log_text(path_or_text)
    names = name_list(names)
    lines = text.splitlines()
    return {name: figure(name, lines, source) for name in names}


def log_text(path_or_text):
    """Text and a label for messages: a path-like or a one-line string without '=' is a file."""
    is_path = isinstance(path_or_text, os.PathLike) or (
        isinstance(path_or_text, str) and "\n" not in path_or_text and "=" not in path_or_text
    )
    if is_path:
        try:
            with open(path_or_text, encoding="utf-8", errors="replace") as handle:
                return handle.read(), str(path_or_text)
        except OSError as error:
            raise MeasureError(f"{path_or_text}: cannot read log ({error.strerror})") from None
    if not isinstance(path_or_text, str):
        raise MeasureError(f"log must be a path or text, not {type(path_or_text).__name__}")
    return path_or_text, "log text"


def name_list(names):
    """Asked names as a non-empty list of strings."""
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names or not all(isinstance(name, str) and name.strip() for name in names):
        raise MeasureError(f"names must be a non-empty list of names, not {names!r}")
    return names


def figure(name, lines, source):
    """The single value printed for name; raise on missing, failed, garbled or conflicting."""
    word = re.compile(rf"(?<![\w.]){re.escape(name)}(?![\w.])", re.IGNORECASE)
    assignment = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S*)(.*)$", re.IGNORECASE)
    values = []
    for number, line in enumerate(lines, start=1):
        if word.search(line) and FAILURE.search(line):
            raise MeasureError(f"{source} line {number}: {name} failed: {line.strip()!r}")
        match = assignment.match(line)
        if match:
            values.append((number, value(name, match.group(1), number, source)))
    if not values:
        raise MeasureError(f"{source}: no '{name} = number' line")
    first_line, first = values[0]
    for number, other in values[1:]:
        if not math.isclose(first, other, rel_tol=SAME_VALUE, abs_tol=0.0):
            raise MeasureError(
                f"{source}: {name} printed twice with different values "
                f"({first!r} line {first_line}, {other!r} line {number})"
            )
    return first


def value(name, token, number, source):
    """Parse one printed value, rejecting NaN, inf and garbled text."""
    if NOT_FINITE.fullmatch(token):
        raise MeasureError(f"{source} line {number}: {name} is {token}")
    if not NUMBER.fullmatch(token):
        raise MeasureError(f"{source} line {number}: {name} = {token!r} is not a number")
    return float(token)
