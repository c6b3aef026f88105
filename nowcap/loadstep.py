"""Undershoot and settling of the regulator output for a load step."""

from __future__ import annotations

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

RECORD_NAME = "loadstep.txt"
COLUMNS = ("time", "vout", "iout")

# Edge marks, settling band, averaging window
EDGE_FRACTION = 0.02
BAND_FRACTION = 0.01
WINDOW = 1e-6

# A step must be at least this large, both absolutely (A) and relative to the larger level.
MIN_STEP = 1e-9
MIN_STEP_FRACTION = 0.1

# Allowance for rounding when a flat stretch is exactly one window long
TIME_SLACK = 1e-12


class LoadstepError(Exception):
    """The record cannot give a figure."""


@dataclass(frozen=True)
class Edge:
    rising: bool
    start: float
    end: float


@dataclass(frozen=True)
class Response:
    start: float
    stop: float
    before_v: float
    final_v: float
    lowest_v: float
    highest_v: float
    settle_s: float | None


@dataclass(frozen=True)
class LoadstepResult:
    undershoot_mv: float
    settle_us: float
    overshoot_fall_mv: float
    settle_fall_us: float | None
    rise_first: bool
    rise: Response
    fall: Response

    def figures(self) -> dict[str, float]:
        figures = {
            "undershoot_mv": self.undershoot_mv,
            "settle_us": self.settle_us,
            "overshoot_fall_mv": self.overshoot_fall_mv,
        }
        if self.settle_fall_us is not None:
            figures["settle_fall_us"] = self.settle_fall_us
        return figures


# Record parsing

def _is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_record(path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Read time, vout and iout from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LoadstepError(f"{path}: no such file, so the bench wrote no record") from None
    except OSError as error:
        raise LoadstepError(f"{path}: cannot be read ({error.strerror})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise LoadstepError(f"{path}: the record is empty")

    # Header
    header_number, names = lines[0]
    if _is_number(names[0]):
        raise LoadstepError(
            f"{path}:{header_number}: no header line of column names (the deck needs set wr_vecnames)")
    for name in COLUMNS:
        count = names.count(name)
        if count == 0:
            raise LoadstepError(f"{path}:{header_number}: column {name} is missing from the header {names}")
        if count > 1:
            # Without wr_singlescale wrdata repeats the scale before every vector.
            raise LoadstepError(
                f"{path}:{header_number}: column {name} appears {count} times (the deck needs set wr_singlescale)")
    columns = [names.index(name) for name in COLUMNS]

    # Rows
    rows = lines[1:]
    if not rows:
        raise LoadstepError(f"{path}: the record has a header but no rows")
    values = np.empty((len(rows), len(COLUMNS)))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise LoadstepError(
                f"{path}:{number}: cannot parse the line, it has {len(fields)} fields and the header has {len(names)}")
        for slot, column in enumerate(columns):
            try:
                value = float(fields[column])
            except ValueError:
                raise LoadstepError(
                    f"{path}:{number}: {COLUMNS[slot]} is not a number ({fields[column]!r})") from None
            if not np.isfinite(value):
                raise LoadstepError(f"{path}:{number}: {COLUMNS[slot]} is {fields[column]}")
            values[row, slot] = value

    time = values[:, 0]
    steps = np.flatnonzero(np.diff(time) <= 0)
    if steps.size:
        # Repeated times usually mean wrdata printed too few digits for the smallest steps.
        index = steps[0]
        number = rows[index + 1][0]
        hint = " (two rows print the same time, so raise numdgt in the deck)" if time[index] == time[index + 1] else ""
        raise LoadstepError(
            f"{path}:{number}: time does not increase ({time[index]:.9g} s, then {time[index + 1]:.9g} s){hint}")
    return time, values[:, 1], values[:, 2]


# Edges

def _crossing(time: np.ndarray, values: np.ndarray, index: int, mark: float) -> float:
    """Time where values pass mark between samples index and index + 1."""
    span = values[index + 1] - values[index]
    return float(time[index] + (mark - values[index]) * (time[index + 1] - time[index]) / span)


def find_edges(time: np.ndarray, iout: np.ndarray) -> list[Edge]:
    low = float(iout.min())
    high = float(iout.max())
    step = high - low
    if high <= 0:
        raise LoadstepError(
            f"iout is never positive ({low:.4g} to {high:.4g} A), so it is not the load current out of the regulator")
    if step < MIN_STEP or step < MIN_STEP_FRACTION * max(abs(low), abs(high)):
        raise LoadstepError(f"the load step is too small to find (iout spans {low:.6g} to {high:.6g} A)")

    # Sort samples into the low level, the high level and transitions (0)
    low_mark = low + EDGE_FRACTION * step
    high_mark = high - EDGE_FRACTION * step
    state = np.zeros(iout.size, dtype=int)
    state[iout <= low_mark] = -1
    state[iout >= high_mark] = 1
    if state[0] == 0:
        raise LoadstepError("the record is truncated, it starts inside a load transition")
    if state[-1] == 0:
        raise LoadstepError("the record is truncated, it ends inside a load transition")

    edges = []
    level = np.flatnonzero(state)
    for before, after in zip(level[:-1], level[1:]):
        if state[before] == state[after]:
            if after > before + 1:
                name = "low" if state[before] < 0 else "high"
                raise LoadstepError(
                    f"iout leaves its {name} level at {time[before] * 1e6:.3f} us and returns without a full step")
            continue
        if state[after] > 0:
            edges.append(Edge(True, _crossing(time, iout, before, low_mark),
                              _crossing(time, iout, after - 1, high_mark)))
        else:
            edges.append(Edge(False, _crossing(time, iout, before, high_mark),
                              _crossing(time, iout, after - 1, low_mark)))
    return edges


def _check_flat(time: np.ndarray, first: Edge, second: Edge) -> None:
    stretches = [
        ("before the first edge", first.start - time[0]),
        ("between the edges", second.start - first.end),
        ("after the last edge", time[-1] - second.end),
    ]
    for where, length in stretches:
        if length < WINDOW - TIME_SLACK:
            raise LoadstepError(
                f"the record is truncated, it holds {length * 1e6:.3f} us of flat load {where} "
                f"and needs {WINDOW * 1e6:g} us")


# Output response

def _span(time: np.ndarray, vout: np.ndarray, start: float, stop: float) -> tuple[np.ndarray, np.ndarray]:
    """Samples strictly inside (start, stop) with interpolated end points."""
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, vout)], vout[inside], [np.interp(stop, time, vout)]))
    return times, values


def _mean(time: np.ndarray, vout: np.ndarray, start: float, stop: float) -> float:
    # Weight by time because the simulator's steps are far from uniform.
    times, values = _span(time, vout, start, stop)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (stop - start))


def _response(time: np.ndarray, vout: np.ndarray, start: float, stop: float) -> Response:
    before = _mean(time, vout, start - WINDOW, start)
    final = _mean(time, vout, stop - WINDOW, stop)
    times, values = _span(time, vout, start, stop)

    # Settling is the last entry into the band
    band = BAND_FRACTION * abs(final)
    outside = np.abs(values - final) > band
    if outside[-1]:
        settle = None
    elif not outside.any():
        settle = 0.0
    else:
        last = int(np.flatnonzero(outside)[-1])
        edge = final + band if values[last] > final else final - band
        settle = _crossing(times, values, last, edge) - start

    return Response(start, stop, before, final, float(values.min()), float(values.max()), settle)


def measure(time, vout, iout) -> LoadstepResult:
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    iout = np.asarray(iout, dtype=float)
    if time.ndim != 1 or time.shape != vout.shape or time.shape != iout.shape:
        raise LoadstepError(f"time, vout and iout differ in shape ({time.shape}, {vout.shape}, {iout.shape})")
    if time.size < 2:
        raise LoadstepError(f"the record holds {time.size} samples")
    for name, values in (("time", time), ("vout", vout), ("iout", iout)):
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise LoadstepError(f"{name} is {values[bad[0]]} at sample {bad[0]}")
    steps = np.flatnonzero(np.diff(time) <= 0)
    if steps.size:
        raise LoadstepError(f"time does not increase after {time[steps[0]]:.9g} s (sample {steps[0]})")

    edges = find_edges(time, iout)
    if len(edges) != 2 or edges[0].rising == edges[1].rising:
        count = f"{len(edges)} load edge" + ("" if len(edges) == 1 else "s")
        raise LoadstepError(f"the record holds {count} and needs one rising and one falling")
    first, second = edges
    _check_flat(time, first, second)

    # Each edge is judged until the other edge starts or the record ends
    rise_first = first.rising
    rise_edge, fall_edge = (first, second) if rise_first else (second, first)
    rise_stop = fall_edge.start if rise_first else float(time[-1])
    fall_stop = float(time[-1]) if rise_first else rise_edge.start
    rise = _response(time, vout, rise_edge.start, rise_stop)
    fall = _response(time, vout, fall_edge.start, fall_stop)

    if rise.settle_s is None:
        until = "the falling edge starts" if rise_first else "the record ends"
        value = np.interp(rise_stop, time, vout)
        raise LoadstepError(
            f"vout never settles after the rising edge at {rise.start * 1e6:.3f} us, it is {value:.6g} V "
            f"when {until} and the band is {rise.final_v:.6g} V plus or minus {BAND_FRACTION:.0%}")

    return LoadstepResult(
        undershoot_mv=(rise.before_v - rise.lowest_v) * 1e3,
        settle_us=rise.settle_s * 1e6,
        overshoot_fall_mv=(fall.highest_v - fall.before_v) * 1e3,
        settle_fall_us=None if fall.settle_s is None else fall.settle_s * 1e6,
        rise_first=rise_first,
        rise=rise,
        fall=fall,
    )


def main() -> int:
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise LoadstepError("SIGNOFF_DIR is not set, so the run folder is unknown")
        result = measure(*read_record(Path(folder) / RECORD_NAME))
    except LoadstepError as error:
        print(f"loadstep: {error}", file=sys.stderr)
        return 1

    for name, value in result.figures().items():
        print(f"{name} = {value:.6g}")
    if result.settle_fall_us is None:
        until = "the end of the record" if result.rise_first else "the rising edge"
        print(f"note: falling edge not settled by {until}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
