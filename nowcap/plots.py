"""Datasheet figures from the curves that a sign-off run leaves in its run folders."""

from __future__ import annotations

import argparse
import csv
import sys
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure
from matplotlib.lines import Line2D

from nowcap.loadstep import RECORD_NAME as LOADSTEP_RECORD
from nowcap.loadstep import LoadstepError, read_record
from nowcap.trim import CODES as TRIM_CODES
from nowcap.trim import NOMINAL_V, TrimError
from nowcap.trim import read_log as read_trim_log

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:red"}
LOADS = {"0.0005": "0.5 mA", "0.01": "10 mA"}
LOAD_STYLES = {"0.0005": "--", "0.01": "-"}
HEAVY = "0.01"

# loads of the margin sweep, from no load to 10 mA (make loadmargins)
MARGIN_LOADS = ("0", "2e-05", "5e-05", "0.0001", "0.0002", "0.0005", "0.001", "0.002", "0.005", "0.01")

LOOP_CURVE = "loop_curve.txt"
STARTUP_CURVE = "startup_curve.txt"
PSRR_CURVES = "psrr_curves.csv"

SIZE = (6.0, 3.5)
DPI = 100
RUN = "signoff run signoff/ldo.toml"


class CurveError(Exception):
    """A run file is missing or cannot be read."""


# Run files

def _check_scale(path: Path, name: str, scale: np.ndarray) -> None:
    if scale.size < 2:
        raise CurveError(f"{path}: holds {scale.size} rows, too few for a curve")
    if np.any(np.diff(scale) <= 0):
        raise CurveError(f"{path}: {name} does not increase")


def read_wrdata(path, names: tuple[str, ...]) -> dict[str, np.ndarray]:
    """Columns by name from an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines()]
    except OSError as error:
        raise CurveError(f"{path}: cannot be read ({error.strerror})") from None
    if not lines or not lines[0]:
        raise CurveError(f"{path}: no header line")

    header, rows = lines[0], lines[1:]
    missing = [name for name in names if name not in header]
    if missing:
        raise CurveError(f"{path}: column {missing[0]} is missing from the header {header}")
    table = np.empty((len(rows), len(header)))
    for index, row in enumerate(rows):
        number = index + 2
        if len(row) != len(header):
            raise CurveError(f"{path}:{number}: {len(row)} fields, and the header has {len(header)}")
        try:
            table[index] = [float(field) for field in row]
        except ValueError:
            raise CurveError(f"{path}:{number}: not a number in {row}") from None
    if not np.all(np.isfinite(table)):
        raise CurveError(f"{path}: holds a value that is not finite")

    columns = {name: table[:, header.index(name)] for name in names}
    _check_scale(path, names[0], columns[names[0]])
    return columns


def read_psrr_curves(path) -> dict[str, np.ndarray]:
    path = Path(path)
    names = ("frequency_hz", "transistor_psrr_db", "model_psrr_db")
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or any(name not in reader.fieldnames for name in names):
                raise CurveError(f"{path}: the header is not {','.join(names)}")
            rows = [[float(row[name]) for name in names] for row in reader]
    except OSError as error:
        raise CurveError(f"{path}: cannot be read ({error.strerror})") from None
    except (TypeError, ValueError) as error:
        raise CurveError(f"{path}: a row does not parse ({error})") from None

    table = np.array(rows).reshape(-1, len(names))
    if not np.all(np.isfinite(table)):
        raise CurveError(f"{path}: holds a value that is not finite")
    columns = {name: table[:, index] for index, name in enumerate(names)}
    _check_scale(path, "frequency_hz", columns["frequency_hz"])
    return columns


def read_loadstep(path) -> dict[str, np.ndarray]:
    try:
        time, vout, iout = read_record(path)
    except LoadstepError as error:
        raise CurveError(str(error)) from None
    return {"time": time, "vout": vout, "iout": iout}


def read_margins(path) -> dict[str, np.ndarray]:
    """Phase and gain margin against load from the values.csv of one corner's loop sweep."""
    path = Path(path)
    margins: dict[str, dict[float, float]] = {"phase_margin": {}, "gain_margin": {}}
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise CurveError(f"{path}: cannot be read ({error.strerror})") from None
    for number, row in enumerate(rows, start=2):
        if row.get("row") not in margins:
            continue
        where = (row.get("where") or "").split()
        loads = [field.removeprefix("iload=") for field in where if field.startswith("iload=")]
        try:
            value = float(row["value"])
            load = float(loads[0])
        except (IndexError, KeyError, TypeError, ValueError):
            raise CurveError(f"{path}:{number}: no load or value in {row}") from None
        margins[row["row"]][load] = value
    loads = sorted(margins["phase_margin"])
    if [float(load) for load in MARGIN_LOADS] != loads or sorted(margins["gain_margin"]) != loads:
        raise CurveError(f"{path}: the loads {loads} are not the sweep's {list(MARGIN_LOADS)}")
    return {"load": np.array(loads), "phase_margin": np.array([margins["phase_margin"][load] for load in loads]),
            "gain_margin": np.array([margins["gain_margin"][load] for load in loads])}


def read_trim(path) -> dict[str, np.ndarray]:
    """Output against code from the trim bench's log."""
    path = Path(path)
    try:
        points = read_trim_log(path.read_text())
    except OSError as error:
        raise CurveError(f"{path}: cannot be read ({error.strerror})") from None
    except TrimError as error:
        raise CurveError(f"{path}: {error}") from None
    return {"code": np.array(TRIM_CODES), "vout": np.array([NOMINAL_V + 1e-6 * points[code][0] for code in TRIM_CODES])}


# Loaders, one run folder per corner and load

def load_psrr(runs: Path) -> dict:
    return {corner: read_psrr_curves(runs / "model" / f"{corner}_iload_{HEAVY}" / PSRR_CURVES)
            for corner in CORNERS}


def load_loop(runs: Path) -> dict:
    return {(corner, load): read_wrdata(runs / "loop" / f"{corner}_iload_{load}" / LOOP_CURVE,
                                        ("frequency", "gain_db", "phase_deg"))
            for corner in CORNERS for load in LOADS}


def load_loadstep(runs: Path) -> dict:
    return {corner: read_loadstep(runs / "loadstep" / corner / LOADSTEP_RECORD) for corner in CORNERS}


def load_startup(runs: Path) -> dict:
    return {(corner, load): read_wrdata(runs / "startup" / f"{corner}_iload_{load}" / STARTUP_CURVE,
                                        ("time", "v(vin)", "v(vout)"))
            for corner in CORNERS for load in LOADS}


def load_trim(runs: Path) -> dict:
    return {corner: read_trim(runs / "trim" / corner / "run.log") for corner in CORNERS}


def load_margins(runs: Path) -> dict:
    return {corner: read_margins(runs / f"{corner}.csv") for corner in CORNERS}


# Figures

def _corner_handles() -> list[Line2D]:
    return [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]


def _style_handles(styles: dict[str, str]) -> list[Line2D]:
    return [Line2D([], [], color="black", linestyle=style, label=label) for label, style in styles.items()]


def _finish(figure, path: Path, run: str) -> None:
    figure.text(0.995, 0.005, run, ha="right", va="bottom", fontsize=6, color="dimgray")
    figure.savefig(path, dpi=DPI)


def draw_psrr(curves: dict, path: Path, run: str) -> None:
    figure = Figure(figsize=SIZE, layout="constrained")
    axes = figure.subplots()
    for corner in CORNERS:
        curve = curves[corner]
        axes.semilogx(curve["frequency_hz"], curve["transistor_psrr_db"], color=COLOURS[corner])
        axes.semilogx(curve["frequency_hz"], curve["model_psrr_db"], color=COLOURS[corner], linestyle="--")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title("Supply rejection at 10 mA", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(handles=_corner_handles() + _style_handles({"transistors": "-", "model": "--"}),
                fontsize=7, ncols=2)
    _finish(figure, path, run)


def draw_loop(curves: dict, path: Path, run: str) -> None:
    figure = Figure(figsize=SIZE, layout="constrained")
    gain, phase = figure.subplots(2, 1, sharex=True)
    for (corner, load), curve in curves.items():
        style = {"color": COLOURS[corner], "linestyle": LOAD_STYLES[load], "linewidth": 1}
        gain.semilogx(curve["frequency"], curve["gain_db"], **style)
        phase.semilogx(curve["frequency"], curve["phase_deg"], **style)
    gain.axhline(0, color="gray", linewidth=0.5)
    phase.axhline(-180, color="gray", linewidth=0.5)
    gain.set_ylabel("gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title("Loop gain", fontsize=10)
    for axes in (gain, phase):
        axes.grid(True, which="both", alpha=0.3)
    gain.legend(handles=_corner_handles() + _style_handles({LOADS[load]: LOAD_STYLES[load] for load in LOADS}),
                fontsize=7, ncols=2)
    _finish(figure, path, run)


def draw_loadstep(records: dict, path: Path, run: str) -> None:
    figure = Figure(figsize=SIZE, layout="constrained")
    output, load = figure.subplots(2, 1, sharex=True, height_ratios=[2, 1])
    for corner in CORNERS:
        record = records[corner]
        output.plot(record["time"] * 1e6, record["vout"], color=COLOURS[corner], linewidth=1, label=corner)

    # The load current is the same source at every corner, so the typical one stands for all.
    load.plot(records["tt"]["time"] * 1e6, records["tt"]["iout"] * 1e3, color="black", linewidth=1)
    output.set_ylabel("vout (V)")
    load.set_ylabel("load (mA)")
    load.set_xlabel("time (us)")
    output.set_title("Load step, 0.5 to 5 mA with 1 us edges", fontsize=10)
    for axes in (output, load):
        axes.grid(True, alpha=0.3)
    output.legend(fontsize=7)
    _finish(figure, path, run)


def draw_startup(curves: dict, path: Path, run: str) -> None:
    figure = Figure(figsize=SIZE, layout="constrained")
    axes = figure.subplots()
    for corner in CORNERS:
        supply = curves[(corner, HEAVY)]
        axes.plot(supply["time"] * 1e6, supply["v(vin)"], color=COLOURS[corner], linestyle=":", linewidth=1)
        for load in LOADS:
            curve = curves[(corner, load)]
            axes.plot(curve["time"] * 1e6, curve["v(vout)"], color=COLOURS[corner], linestyle=LOAD_STYLES[load],
                      linewidth=1)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_title("Start-up from a 10 us supply ramp", fontsize=10)
    axes.grid(True, alpha=0.3)
    styles = {"vin": ":"} | {f"vout, {LOADS[load]}": LOAD_STYLES[load] for load in LOADS}
    axes.legend(handles=_corner_handles() + _style_handles(styles), fontsize=7, ncols=2, loc="lower right")
    _finish(figure, path, run)


def draw_margins(curves: dict, path: Path, run: str) -> None:
    figure = Figure(figsize=SIZE, layout="constrained")
    phase, gain = figure.subplots(2, 1, sharex=True)
    for corner in CORNERS:
        curve = curves[corner]

        # no load sits at the left edge of the log axis
        load = np.maximum(curve["load"], 1e-5) * 1e3
        phase.semilogx(load, curve["phase_margin"], color=COLOURS[corner], marker=".", linewidth=1)
        gain.semilogx(load, curve["gain_margin"], color=COLOURS[corner], marker=".", linewidth=1)
    phase.axhline(45, color="gray", linewidth=0.5)
    gain.axhline(6, color="gray", linewidth=0.5)
    phase.set_ylabel("phase margin (deg)")
    gain.set_ylabel("gain margin (dB)")
    gain.set_xlabel("load (mA), no load drawn at 0.01 mA")
    phase.set_title("Loop margins against load", fontsize=10)
    for axes in (phase, gain):
        axes.grid(True, which="both", alpha=0.3)
    phase.legend(handles=_corner_handles(), fontsize=7, ncols=3)
    _finish(figure, path, run)


def draw_trim(curves: dict, path: Path, run: str) -> None:
    figure = Figure(figsize=SIZE, layout="constrained")
    axes = figure.subplots()
    for corner in CORNERS:
        curve = curves[corner]
        axes.plot(curve["code"], curve["vout"], color=COLOURS[corner], marker=".", linewidth=1, label=corner)
    axes.axhline(NOMINAL_V, color="gray", linewidth=0.5)
    axes.set_xlabel("trim code")
    axes.set_ylabel("vout (V)")
    axes.set_title("Output against trim code at 5 mA", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    _finish(figure, path, run)


PLOTS = {
    "psrr": (load_psrr, draw_psrr),
    "loop": (load_loop, draw_loop),
    "loadstep": (load_loadstep, draw_loadstep),
    "startup": (load_startup, draw_startup),
    "margins": (load_margins, draw_margins),
    "trim": (load_trim, draw_trim),
}

# figures from the sign-off run, and the one from the margin sweep
SIGNOFF_PLOTS = ("psrr", "loop", "loadstep", "startup", "trim")


def make_plots(runs, out, names=SIGNOFF_PLOTS, run: str = RUN) -> list[Path]:
    """Read every curve first, so a missing file leaves no figure half made."""
    runs, out = Path(runs), Path(out)
    curves = {name: PLOTS[name][0](runs) for name in names}
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name in names:
        path = out / f"datasheet_{name}.png"
        PLOTS[name][1](curves[name], path, run)
        written.append(path)
    return written


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m nowcap.plots", description=__doc__)
    parser.add_argument("--runs", required=True, help="the spec folder of a sign-off run")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    parser.add_argument("--run", default=RUN, help="the command that made the runs, printed on every figure")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"figures to make, of {', '.join(PLOTS)} (default: {', '.join(SIGNOFF_PLOTS)})")
    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no figure named {unknown[0]}, the figures are {', '.join(PLOTS)}")

    try:
        written = make_plots(arguments.runs, arguments.out, arguments.plots or list(SIGNOFF_PLOTS), arguments.run)
    except CurveError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
