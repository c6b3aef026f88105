"""Figures of the production trim on one sample, from the trim_search bench's log."""

from __future__ import annotations

import math
import os
import sys
from pathlib import Path

LOG_NAME = "run.log"
NOMINAL_V = 1.2
CODES = range(-16, 16)

# one 360 Ohm string unit over the 160 kOhm below fb at code 0; the deck holds the same value
STEP_UV = 2700.0

TEMPERATURES = (-40.0, 27.0, 125.0)
SUPPLIES = (1.62, 1.98)
LOADS_MA = (0.5, 10.0)


class TrimSearchError(Exception):
    """The log cannot give a figure."""


def _number(text: str, line: str) -> float:
    try:
        value = float(text)
    except ValueError as error:
        raise TrimSearchError(f"unreadable number in: {line}") from error
    if not math.isfinite(value):
        raise TrimSearchError(f"not a number in: {line}")
    return value


def _lines(text: str, tag: str) -> list[list[str]]:
    return [line.split() for line in text.splitlines() if line.split()[:1] == [tag]]


def _once(text: str, tag: str) -> list[str]:
    found = _lines(text, tag)
    if len(found) != 1:
        raise TrimSearchError(f"{len(found)} '{tag}' lines, where one was expected")
    return found[0]


def chosen_code(offset_uv: float) -> int:
    """The production code for an output offset_uv from 1.2 V at code 0, rounded half up."""
    code = math.floor(-offset_uv / STEP_UV + 0.5)
    return max(CODES[0], min(CODES[-1], code))


def pins(code: int) -> str:
    """trim4 down to trim0 for a code, in two's complement."""
    return format(code % 32, "05b")


def read_log(text: str) -> dict:
    """The reads, the chosen code and the twelve held points that the deck printed."""
    fields = _once(text, "trim_reference")
    line = " ".join(fields)
    if len(fields) != 3 or fields[1] != "ref_v":
        raise TrimSearchError(f"garbled line: {line}")
    reference_v = _number(fields[2], line)

    fields = _once(text, "trim_read")
    line = " ".join(fields)
    if len(fields) != 9 or fields[1:8:2] != ["code0_uv", "code", "pins", "trimmed_uv"]:
        raise TrimSearchError(f"garbled line: {line}")
    code0_uv = _number(fields[2], line)
    code_value = _number(fields[4], line)
    code = round(code_value)
    if code != code_value or code not in CODES:
        raise TrimSearchError(f"no such code: {line}")
    trimmed_uv = _number(fields[8], line)

    # The log rounds the code-0 offset, so a reading within a hair of half a step may go either way.
    expected = chosen_code(code0_uv)
    near_half = abs(abs(code0_uv / STEP_UV) % 1 - 0.5) < 1e-4
    if code != expected and not (near_half and abs(code - expected) == 1):
        raise TrimSearchError(f"the deck chose code {code} where the procedure gives {expected}: {line}")
    if fields[6] != pins(code):
        raise TrimSearchError(f"pins {fields[6]} do not carry code {code} ({pins(code)}): {line}")

    points: dict[tuple[float, float, float], float] = {}
    for fields in _lines(text, "trim_point"):
        line = " ".join(fields)
        if len(fields) != 9 or fields[2:9:2] != ["C", "V", "mA", "uV"]:
            raise TrimSearchError(f"garbled line: {line}")
        key = tuple(_number(field, line) for field in fields[1:7:2])
        if key not in {(t, s, i) for t in TEMPERATURES for s in SUPPLIES for i in LOADS_MA}:
            raise TrimSearchError(f"no such point: {line}")
        if key in points:
            raise TrimSearchError(f"point given twice: {line}")
        points[key] = _number(fields[7], line)
    if len(points) != len(TEMPERATURES) * len(SUPPLIES) * len(LOADS_MA):
        raise TrimSearchError(f"{len(points)} of the 12 held points in the log")

    fields = _once(text, "trim_corner")
    line = " ".join(fields)
    if len(fields) != 7 or fields[2:7:2] != ["C", "V", "uV"]:
        raise TrimSearchError(f"garbled line: {line}")
    corner_uv = _number(fields[5], line)

    return {
        "reference_v": reference_v,
        "code0_uv": code0_uv,
        "code": code,
        "trimmed_uv": trimmed_uv,
        "points_uv": points,
        "corner_uv": corner_uv,
    }


def figures(reads: dict) -> dict[str, float]:
    outputs = [NOMINAL_V + 1e-6 * offset for offset in reads["points_uv"].values()]
    return {
        "trim_ref_v": reads["reference_v"],
        "vout_code0_v": NOMINAL_V + 1e-6 * reads["code0_uv"],
        "trim_code": float(reads["code"]),
        "vout_trimmed_v": NOMINAL_V + 1e-6 * reads["trimmed_uv"],
        "trimmed_vout_min_v": min(outputs),
        "trimmed_vout_max_v": max(outputs),
        "trimmed_spread_mv": 1e3 * (max(outputs) - min(outputs)),
        "vout_corner_v": NOMINAL_V + 1e-6 * reads["corner_uv"],
    }


def main() -> int:
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise TrimSearchError("SIGNOFF_DIR is not set, so the run folder is unknown")
        path = Path(folder) / LOG_NAME
        try:
            text = path.read_text()
        except OSError as error:
            raise TrimSearchError(f"cannot read {path}: {error.strerror}") from error
        result = figures(read_log(text))
    except TrimSearchError as error:
        print(f"trim_search: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
