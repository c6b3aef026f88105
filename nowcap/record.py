"""The trim record over many parts, drawn from the offset bench's model."""

from __future__ import annotations

import argparse
import math
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nowcap.offsetbench import CODES, NOMINAL_V

PARTS = 10_000
SEED = 1
SAMPLES = 30
BATCH = 30

# the production procedure's fixed step, 0.225% of 1.2 V, the string's design step
STEP_V = 0.0027
TRIM_POINT = (1.8, 0.005, 27.0)
REFERENCES_V = (0.8, 0.784, 0.816)
BANDS_PCT = (0.75, 0.5)

SUPPLIES_V = (1.62, 1.8, 1.98)
LOADS_A = (0.0005, 0.005, 0.01)
TEMPERATURES_C = (-40.0, 27.0, 125.0)

SEARCH_FIGURES = ("trimmed_vout_min_v", "trimmed_vout_max_v")
RECORD_COMMAND = "make record"


class RecordError(Exception):
    """The runs cannot give the record."""


@dataclass(frozen=True)
class Run:
    """One run of the offset bench: its conditions, figures and step table."""
    vdd: float
    temp: float
    iload: float
    seed: str
    figures: dict[str, float]
    ratios: dict[int, float]


@dataclass(frozen=True)
class Spread:
    offset_mv: float
    ratio_rel: float
    model_mv: float
    regulator_mv: float
    offset_mean_mv: float
    ratio_mean: float
    count: int


@dataclass(frozen=True)
class Point:
    vdd: float
    iload: float
    temp: float
    ref_v: float
    offset_v: float
    ratios: np.ndarray


@dataclass(frozen=True)
class Outcome:
    reference_v: float
    yields: dict[float, float]
    lowest_v: float
    highest_v: float
    batch_lowest_v: float
    batch_highest_v: float
    clamped: int
    untrimmed_sigma_mv: float


# parsing

FIGURE_LINE = re.compile(r"^([a-z_0-9]+) = (\S+)$")


def _number(text: str, line: str) -> float:
    try:
        value = float(text)
    except ValueError as error:
        raise RecordError(f"unreadable number in: {line.strip()}") from error
    if not math.isfinite(value):
        raise RecordError(f"not a number in: {line.strip()}")
    return value


def read_run(text: str, where: str) -> Run:
    """The offset bench's printout of one run."""
    conditions = None
    figures: dict[str, float] = {}
    ratios: dict[int, float] = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "conditions":
            if len(fields) != 9 or fields[1::2] != ["vdd", "temp", "iload", "seed"]:
                raise RecordError(f"{where}: garbled conditions: {line.strip()}")
            if conditions is not None:
                raise RecordError(f"{where}: conditions given twice")
            conditions = (_number(fields[2], line), _number(fields[4], line), _number(fields[6], line), fields[8])
        elif fields[0] == "step_table":
            if len(fields) != 5 or fields[1] != "code" or fields[3] != "ratio":
                raise RecordError(f"{where}: garbled step table line: {line.strip()}")
            code = int(_number(fields[2], line))
            if code not in CODES or code in ratios:
                raise RecordError(f"{where}: code {fields[2]} unknown or given twice")
            ratios[code] = _number(fields[4], line)
        else:
            match = FIGURE_LINE.match(line.strip())
            if match:
                if match.group(1) in figures:
                    raise RecordError(f"{where}: {match.group(1)} given twice")
                figures[match.group(1)] = _number(match.group(2), line)

    if conditions is None:
        raise RecordError(f"{where}: no conditions line, so the run printed nothing")
    missing = [code for code in CODES if code not in ratios]
    if missing:
        raise RecordError(f"{where}: no ratio for code {', '.join(str(code) for code in missing)}")
    for name in ("offset_mv", "divider_ratio", "model_error_mv", "vout_error_mv"):
        if name not in figures:
            raise RecordError(f"{where}: no figure {name}")
    vdd, temp, iload, seed = conditions
    return Run(vdd, temp, iload, seed, figures, ratios)


def read_runs(folder: Path) -> list[Run]:
    """Every run of the offset bench that a signoff sim left under folder."""
    logs = sorted(folder.glob("spec/offset/*/command.log"))
    if not logs:
        raise RecordError(f"no runs of the offset bench under {folder}")
    return [read_run(log.read_text(), str(log.parent)) for log in logs]


# inputs of the record

def spread(runs: list[Run], count: int = SAMPLES) -> Spread:
    """Offset and ratio spreads of the mismatch samples, with the two output spreads beside."""
    if len(runs) != count:
        raise RecordError(f"{len(runs)} mismatch samples, not {count}")
    seeds = [run.seed for run in runs]
    if "none" in seeds or len(set(seeds)) != len(seeds):
        raise RecordError("the sample runs do not each carry a seed of their own")

    def column(name: str) -> np.ndarray:
        return np.array([run.figures[name] for run in runs])

    ratio = column("divider_ratio")
    return Spread(
        offset_mv=float(np.std(column("offset_mv"), ddof=1)),
        ratio_rel=float(np.std(ratio, ddof=1) / np.mean(ratio)),
        model_mv=float(np.std(column("model_error_mv"), ddof=1)),
        regulator_mv=float(np.std(column("vout_error_mv"), ddof=1)),
        offset_mean_mv=float(np.mean(column("offset_mv"))),
        ratio_mean=float(np.mean(ratio)),
        count=len(runs),
    )


def _key(vdd: float, iload: float, temp: float) -> tuple[float, float, float]:
    return (round(vdd, 4), round(iload, 7), round(temp, 2))


def points(runs: list[Run]) -> dict[tuple[float, float, float], Point]:
    """The mismatch-free part at every line, load and temperature point, each exactly once."""
    found: dict[tuple[float, float, float], Point] = {}
    for run in runs:
        if run.seed != "none":
            raise RecordError(f"a run with mismatch (seed {run.seed}) among the mismatch-free points")
        key = _key(run.vdd, run.iload, run.temp)
        if "ref_v" not in run.figures:
            raise RecordError(f"point {key} printed no ref_v")
        if key in found:
            raise RecordError(f"point {key} given twice")
        ratios = np.array([run.ratios[code] for code in CODES])
        found[key] = Point(run.vdd, run.iload, run.temp, run.figures["ref_v"], 1e-3 * run.figures["offset_mv"], ratios)
    wanted = [_key(vdd, iload, temp) for vdd in SUPPLIES_V for iload in LOADS_A for temp in TEMPERATURES_C]
    missing = [key for key in wanted if key not in found]
    if missing:
        raise RecordError(f"no run at {', '.join(str(key) for key in missing)}")
    return {key: found[key] for key in wanted}


def nominal_shifts_mv(grid: dict[tuple[float, float, float], Point]) -> np.ndarray:
    """The mismatch-free part's output at code 0 at every point, less its output at the trim point."""
    index = CODES.index(0)
    outputs = np.array([(point.ref_v + point.offset_v) / point.ratios[index] for point in grid.values()])
    trim = grid[_key(*TRIM_POINT)]
    return 1e3 * (outputs - (trim.ref_v + trim.offset_v) / trim.ratios[index])


# the parts

def trim_codes(untrimmed_v: np.ndarray, step_v: float = STEP_V) -> np.ndarray:
    """The production procedure: the nearest code to 1.2 V from one reading at code 0, within the range."""
    return np.clip(np.rint((NOMINAL_V - untrimmed_v) / step_v), CODES[0], CODES[-1]).astype(int)


def simulate(grid: dict[tuple[float, float, float], Point], offset_sigma_v: float, ratio_sigma: float,
             reference_v: float, parts: int = PARTS, seed: int = SEED) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Untrimmed output at the trim point, the code, and the trimmed output at every point, for each part.

    Every part keeps one offset and one ratio factor at every point and code. The reference replaces
    the 0.8 V of the runs, and the offset stays as read at 0.8 V.
    """
    generator = np.random.default_rng(seed)
    offset = generator.normal(0.0, offset_sigma_v, parts)
    factor = 1.0 + generator.normal(0.0, ratio_sigma, parts)

    index = CODES.index(0)
    trim = grid[_key(*TRIM_POINT)]
    untrimmed = (reference_v + trim.offset_v + offset) / (trim.ratios[index] * factor)
    codes = trim_codes(untrimmed)
    columns = codes - CODES[0]
    trimmed = np.empty((parts, len(grid)))
    for place, point in enumerate(grid.values()):
        trimmed[:, place] = (reference_v + point.offset_v + offset) / (point.ratios[columns] * factor)
    return untrimmed, codes, trimmed


def outcome(reference_v: float, untrimmed: np.ndarray, codes: np.ndarray, trimmed: np.ndarray) -> Outcome:
    error = np.max(np.abs(trimmed - NOMINAL_V), axis=1)
    yields = {band: float(np.mean(error <= band / 100 * NOMINAL_V)) for band in BANDS_PCT}
    lowest, highest = np.min(trimmed, axis=1), np.max(trimmed, axis=1)
    batches = len(lowest) // BATCH
    if batches:
        batch_lowest = np.median(lowest[:batches * BATCH].reshape(batches, BATCH).min(axis=1))
        batch_highest = np.median(highest[:batches * BATCH].reshape(batches, BATCH).max(axis=1))
    else:
        batch_lowest = batch_highest = math.nan
    clamped = int(np.sum((codes == CODES[0]) | (codes == CODES[-1])))
    return Outcome(reference_v, yields, float(lowest.min()), float(highest.max()), float(batch_lowest),
                   float(batch_highest), clamped, float(1e3 * np.std(untrimmed)))


# the transistor search beside

def read_search(root: Path) -> dict[str, tuple[int, float, float]]:
    """Runs of the trim_search bench under root: their count, lowest and highest trimmed output."""
    found: dict[str, tuple[int, float, float]] = {}
    for folder in sorted(root.glob("*/spec/trim_search")):
        lows: list[float] = []
        highs: list[float] = []
        for run in sorted(path for path in folder.iterdir() if path.is_dir()):
            values: dict[str, float] = {}
            for name in ("command.log", "run.log", "post.log"):
                log = run / name
                if not log.exists():
                    continue
                for line in log.read_text().splitlines():
                    match = FIGURE_LINE.match(line.strip())
                    if match and match.group(1) in SEARCH_FIGURES:
                        values[match.group(1)] = _number(match.group(2), line)
            if set(values) != set(SEARCH_FIGURES):
                raise RecordError(f"{run}: the trim search printed no {' and '.join(SEARCH_FIGURES)}")
            lows.append(values["trimmed_vout_min_v"])
            highs.append(values["trimmed_vout_max_v"])
        if lows:
            found[folder.parent.parent.name] = (len(lows), min(lows), max(highs))
    return found


# the document

def _table(header: list[str], rows: list[list[str]]) -> list[str]:
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)

    def line(cells: list[str]) -> str:
        return " ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule, *[line(row) for row in rows], rule]


def _paragraph(text: str) -> list[str]:
    return textwrap.wrap(text, width=100, break_on_hyphens=False) + [""]


def document(spreads: Spread, shifts_mv: np.ndarray, steps_pct: tuple[float, float], outcomes: list[Outcome],
             search: dict[str, tuple[int, float, float]], search_root: Path = Path("build/signoff")) -> str:
    title = "Trim record over many parts"
    lines = [f".. Generated by nowcap.record ({RECORD_COMMAND}); edit the generator, not this file.", "",
             title, "=" * len(title), ""]
    lines += _paragraph(
        f"This record comes from ``{RECORD_COMMAND}``. It draws {PARTS:,} parts from the model of the offset "
        "bench and trims each one by the production procedure. A part's output is (ref + offset) / ratio, with "
        "ldo_ea1's offset and the divider's ratio taken from block benches at the regulator's own levels. A "
        "mismatch-free part gives the offset, and the ratio at every code, at each line, load and temperature "
        "point (tt, 1.62, 1.8 and 1.98 V, 0.5, 5 and 10 mA, -40, 27 and 125 C). Each drawn part adds one offset "
        f"and one ratio factor, normal with the spreads of the bench's {SAMPLES} mismatch samples, and keeps "
        "them at every point and code.")
    lines += _paragraph(
        "The procedure reads the output at code 0 at 1.8 V, 5 mA and 27 C and sets the code to "
        f"round((1.2 V - vout) / {1e3 * STEP_V:.1f} mV), held within -16 to 15. A part is inside a band when its "
        f"output stays inside it at all {len(SUPPLIES_V) * len(LOADS_A) * len(TEMPERATURES_C)} points. With the "
        "reference at 0.784 or 0.816 V, that reference replaces the 0.8 V of the runs and the offset is the one "
        f"read at 0.8 V. The draw uses a fixed seed ({SEED}).")
    lines += ["The model's inputs, from the offset bench:", ""]
    lines += _table(["quantity", "value"], [
        ["ldo_ea1 offset, 1 sigma", f"{spreads.offset_mv:.3f} mV (mean {spreads.offset_mean_mv:.3f} mV)"],
        ["divider ratio at code 0, 1 sigma", f"{1e2 * spreads.ratio_rel:.4f} % (mean {spreads.ratio_mean:.6f})"],
        ["model's output, 1 sigma", f"{spreads.model_mv:.2f} mV"],
        ["regulator's output, 1 sigma", f"{spreads.regulator_mv:.2f} mV"],
        ["mismatch-free part at code 0, from its trim point",
         f"{shifts_mv.min():+.2f} to {shifts_mv.max():+.2f} mV"],
        ["step at 1.8 V, 5 mA, 27 C, mean and widest", f"{steps_pct[0]:.4f} %, {steps_pct[1]:.4f} %"],
    ])
    lines += [""]
    lines += _paragraph(
        "The two output spreads come from different devices, because every ngspice run draws its own, so only "
        f"the spreads compare, not the samples ({spreads.count} each, at 1.8 V and 5 mA).")
    lines += _paragraph(
        "The trimmed parts follow. Each range is the lowest and highest output over the points, first over "
        f"all parts, then as the median over {PARTS // BATCH} batches of {BATCH} parts, which compares with "
        f"the transistor search's {SAMPLES} samples.")
    rows = []
    for result in outcomes:
        rows.append([
            f"{result.reference_v:.3f} V",
            f"{result.untrimmed_sigma_mv:.2f} mV",
            f"{1e2 * result.yields[0.75]:.2f} %",
            f"{1e2 * result.yields[0.5]:.2f} %",
            f"{result.lowest_v:.4f} to {result.highest_v:.4f} V",
            f"{result.batch_lowest_v:.4f} to {result.batch_highest_v:.4f} V",
            f"{result.clamped}",
        ])
    lines += _table(["ref", "untrimmed, 1 sigma", "inside 0.75%", "inside 0.5%", f"range, {PARTS:,} parts",
                     f"range, {BATCH} parts", "codes at a limit"], rows)
    lines += [""]
    if search:
        lines += _paragraph(
            f"The transistor search (bench trim_search, {SAMPLES} samples) left these runs under {search_root}:")
        lines += _table(["run", "runs", "lowest trimmed output", "highest trimmed output"],
                        [[name, str(count), f"{low:.4f} V", f"{high:.4f} V"] for name, (count, low, high) in search.items()])
    else:
        lines += _paragraph(
            "The transistor search (bench trim_search) was not run before this record, so its samples are not "
            "beside the model's here.")
    return "\n".join(lines).rstrip() + "\n"


def step_figures(point: Point) -> tuple[float, float]:
    steps = point.ratios[:-1] / point.ratios[1:] - 1
    return float(100 * np.mean(steps)), float(100 * np.max(steps))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=Path, required=True, help="signoff sim output of the 30 mismatch samples")
    parser.add_argument("--points", type=Path, required=True, help="signoff sim output of the mismatch-free points")
    parser.add_argument("--search", type=Path, default=Path("build/signoff"), help="where trim_search runs may be")
    parser.add_argument("--out", type=Path, help="the record in reStructuredText")
    arguments = parser.parse_args(argv)

    try:
        spreads = spread(read_runs(arguments.samples))
        grid = points(read_runs(arguments.points))
        search = read_search(arguments.search)
    except (RecordError, OSError) as error:
        print(f"record: {error}", file=sys.stderr)
        return 1

    outcomes = []
    for reference in REFERENCES_V:
        untrimmed, codes, trimmed = simulate(grid, 1e-3 * spreads.offset_mv, spreads.ratio_rel, reference)
        outcomes.append(outcome(reference, untrimmed, codes, trimmed))
    text = document(spreads, nominal_shifts_mv(grid), step_figures(grid[_key(*TRIM_POINT)]), outcomes, search,
                    arguments.search)
    print(text, end="")
    if arguments.out:
        arguments.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
