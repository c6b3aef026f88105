"""Range, mean step and step uniformity of the output trim, and its step while running, from the trim bench's log."""

from __future__ import annotations

import math
import os
import sys
from pathlib import Path

LOG_NAME = "run.log"
NOMINAL_V = 1.2
CODES = tuple(range(-16, 16))


class TrimError(Exception):
    """The log cannot give a figure."""


def _read_pairs(text: str, tag: str, names: tuple[str, str], codes, what: str) -> dict[int, tuple[float, float]]:
    """Two numbers for each code from the lines that begin with tag, every code once."""
    pairs: dict[int, tuple[float, float]] = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != 6 or (fields[2], fields[4]) != names:
            raise TrimError(f"garbled line: {line.strip()}")
        try:
            code_value, first, second = float(fields[1]), float(fields[3]), float(fields[5])
        except ValueError as error:
            raise TrimError(f"unreadable number in: {line.strip()}") from error
        code = round(code_value)
        if code != code_value or code not in codes:
            raise TrimError(f"no such code: {line.strip()}")
        if not (math.isfinite(first) and math.isfinite(second)):
            raise TrimError(f"not a number in: {line.strip()}")
        if code in pairs:
            raise TrimError(f"code {code} given twice")
        pairs[code] = (first, second)

    missing = [code for code in codes if code not in pairs]
    if missing:
        raise TrimError(f"{what} {', '.join(str(code) for code in missing)}")
    return pairs


def read_log(text: str) -> dict[int, tuple[float, float]]:
    """Output offset from 1.2 V and drift, both in uV, for each code the bench printed."""
    return _read_pairs(text, "trim_code", ("offset_uv", "drift_uv"), CODES, "no output for code")


def read_changes(text: str) -> dict[int, tuple[float, float]]:
    """Highest and lowest output, in uV from 1.2 V, just after the pins change to each code."""
    changes = _read_pairs(text, "trim_change", ("high_uv", "low_uv"), CODES[1:], "no change to code")
    for code, (high_uv, low_uv) in changes.items():
        if low_uv > high_uv:
            raise TrimError(f"the change to code {code} is not a range: high {high_uv} under low {low_uv}")
    return changes


def change_figures(points: dict[int, tuple[float, float]], changes: dict[int, tuple[float, float]]) -> dict[str, float]:
    """How far the output leaves the span between the old and the new level when the code changes."""
    excursions = {}
    for code, (high_uv, low_uv) in changes.items():
        before, after = points[code - 1][0], points[code][0]
        excursions[code] = max(high_uv - max(before, after), min(before, after) - low_uv, 0.0)
    worst = max(excursions, key=lambda code: excursions[code])
    return {"code_change_mv": 1e-3 * excursions[worst], "code_change_to_code": float(worst)}


def figures(points: dict[int, tuple[float, float]]) -> dict[str, float]:
    outputs = [NOMINAL_V + 1e-6 * points[code][0] for code in CODES]
    steps = [high - low for low, high in zip(outputs, outputs[1:])]
    mean = sum(steps) / len(steps)
    if mean <= 0:
        raise TrimError(f"the output falls from code -16 to 15 (mean step {mean * 1e6:.4g} uV)")

    zero = outputs[CODES.index(0)]
    worst_step = max(steps, key=lambda step: abs(step - mean))
    return {
        "trim_range_up_pct": 100 * (outputs[-1] - zero) / NOMINAL_V,
        "trim_range_down_pct": 100 * (zero - outputs[0]) / NOMINAL_V,
        "trim_step_mean_pct": 100 * mean / NOMINAL_V,
        "trim_step_min_pct": 100 * min(steps) / NOMINAL_V,
        "trim_step_max_pct": 100 * max(steps) / NOMINAL_V,
        "trim_dnl": abs(worst_step - mean) / mean,
        "trim_drift_uv": max(abs(drift) for _, drift in points.values()),
    }


def main() -> int:
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise TrimError("SIGNOFF_DIR is not set, so the run folder is unknown")
        path = Path(folder) / LOG_NAME
        try:
            text = path.read_text()
        except OSError as error:
            raise TrimError(f"cannot read {path}: {error.strerror}") from error
        points = read_log(text)
        result = figures(points) | change_figures(points, read_changes(text))
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
