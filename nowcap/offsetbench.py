"""The offset bench: ldo_ea1's offset and the divider's ratio from block benches, against the regulator."""

from __future__ import annotations

import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

OP_DECK = "benches/offset_op.sp"
EA1_DECK = "benches/offset_ea1.sp"
DIVIDER_DECK = "benches/offset_divider.sp"
PARENT_NETLIST = "netlist/ldo.spice"
EA1_SCHEMATIC = "netlist/ldo_ea1.spice"

LEVELS = ("vin", "ref", "fb", "vout", "v1", "nb", "sense")
CODES = tuple(range(-16, 16))
NOMINAL_V = 1.2
NOMINAL_RATIO = 2 / 3
DEFAULT_LOAD_A = 5e-3

# an operating point stuck in the transient fallback ends the run rather than hang it
NGSPICE_TIMEOUT_S = 600


class OffsetError(Exception):
    """A bench gave no usable output."""


@dataclass(frozen=True)
class Result:
    levels: dict[str, float]
    offset_v: float
    ratios: dict[int, float]


def number(field: str, line: str) -> float:
    try:
        value = float(field)
    except ValueError as error:
        raise OffsetError(f"unreadable number in: {line.strip()}") from error
    if not math.isfinite(value):
        raise OffsetError(f"not a number in: {line.strip()}")
    return value


def check_log(text: str, name: str) -> None:
    for line in text.splitlines():
        if line.startswith("Error") or "simulation(s) aborted" in line:
            raise OffsetError(f"{name}: ngspice reported: {line.strip()}")


# parsing

def read_levels(text: str) -> dict[str, float]:
    """The regulator's node levels from the print of its operating point."""
    check_log(text, "offset_op")
    levels: dict[str, float] = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("level_"):
            continue
        name = fields[0][len("level_"):]
        if len(fields) != 3 or fields[1] != "=" or name not in LEVELS:
            raise OffsetError(f"garbled level line: {line.strip()}")
        if name in levels:
            raise OffsetError(f"level of {name} given twice")
        levels[name] = number(fields[2], line)
    missing = [name for name in LEVELS if name not in levels]
    if missing:
        raise OffsetError(f"no level for {', '.join(missing)}")
    return levels


def read_sweep(text: str) -> tuple[np.ndarray, np.ndarray]:
    """fb less ref and the current into v1 along ldo_ea1's sweep."""
    check_log(text, "offset_ea1")
    found: dict[str, np.ndarray] = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("ea1_fb_less_ref_v", "ea1_v1_current_a"):
            continue
        if fields[0] in found:
            raise OffsetError(f"{fields[0]} given twice")
        found[fields[0]] = np.array([number(field, line) for field in fields[1:]])
    if len(found) != 2:
        raise OffsetError("ldo_ea1's sweep printed no curve")
    difference, current = found["ea1_fb_less_ref_v"], found["ea1_v1_current_a"]
    if len(difference) < 2 or len(difference) != len(current):
        raise OffsetError("ldo_ea1's sweep is garbled")
    return difference, current


def zero_current(difference: np.ndarray, current: np.ndarray) -> float:
    """fb less ref where the current into v1 crosses zero, by linear interpolation."""
    if np.any(np.diff(difference) <= 0):
        raise OffsetError("ldo_ea1's sweep does not rise in fb")
    exact = np.flatnonzero(current == 0)
    changes = np.flatnonzero(np.sign(current[:-1]) * np.sign(current[1:]) < 0)
    if len(exact) + len(changes) != 1:
        raise OffsetError(f"the current into v1 crosses zero {len(exact) + len(changes)} times in the sweep, not once")
    if len(exact):
        return float(difference[exact[0]])
    index = changes[0]
    low, high = current[index], current[index + 1]
    return float(difference[index] + (difference[index + 1] - difference[index]) * low / (low - high))


def read_divider(text: str) -> dict[int, float]:
    """fbtap over vout at every code."""
    check_log(text, "offset_divider")
    ratios: dict[int, float] = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "divider_code":
            continue
        if len(fields) != 4 or fields[2] != "ratio_less_two_thirds_ppm":
            raise OffsetError(f"garbled divider line: {line.strip()}")
        code_value = number(fields[1], line)
        code = round(code_value)
        if code != code_value or code not in CODES:
            raise OffsetError(f"no such code: {line.strip()}")
        if code in ratios:
            raise OffsetError(f"code {code} given twice")
        ratios[code] = NOMINAL_RATIO + 1e-6 * number(fields[3], line)
    missing = [code for code in CODES if code not in ratios]
    if missing:
        raise OffsetError(f"no ratio for code {', '.join(str(code) for code in missing)}")
    return ratios


# the model and the figures

def model_vout(ref_v: float, offset_v: float, ratio: float) -> float:
    return (ref_v + offset_v) / ratio


def figures(result: Result) -> dict[str, float]:
    levels = result.levels
    ratio = result.ratios[0]
    model = model_vout(levels["ref"], result.offset_v, ratio)
    # the output goes as the inverse of the ratio, so a code up is a step up
    steps = [result.ratios[code] / result.ratios[code + 1] - 1 for code in CODES[:-1]]
    return {
        "ref_v": levels["ref"],
        "vout_v": levels["vout"],
        "vout_error_mv": 1e3 * (levels["vout"] - NOMINAL_V),
        "fb_less_ref_mv": 1e3 * (levels["fb"] - levels["ref"]),
        "offset_mv": 1e3 * result.offset_v,
        "divider_ratio": ratio,
        "divider_error_pct": 100 * (ratio / NOMINAL_RATIO - 1),
        "divider_step_mean_pct": 100 * float(np.mean(steps)),
        "model_vout_v": model,
        "model_error_mv": 1e3 * (model - NOMINAL_V),
        "model_gap_mv": 1e3 * (model - levels["vout"]),
    }


def step_table_lines(ratios: dict[int, float]) -> list[str]:
    return [f"step_table code {code} ratio {ratios[code]:.9f}" for code in CODES]


# decks

def write_deck(source: Path, target: Path, includes: list[Path], parameters: dict[str, float]) -> None:
    """The deck with the includes and parameters after its title line."""
    body = source.read_text().splitlines(keepends=True)
    added = [f".include {path}\n" for path in includes]
    added += [f".param {name} = {value:.12g}\n" for name, value in parameters.items()]
    target.write_text("".join(body[:1] + added + body[1:]))


def run_deck(name: str, source: str, run_dir: Path, includes: list[Path], parameters: dict[str, float]) -> str:
    deck = run_dir / f"{name}.sp"
    write_deck(Path(source), deck, includes, parameters)
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir, capture_output=True, text=True,
                                timeout=NGSPICE_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise OffsetError(f"ngspice ran past {NGSPICE_TIMEOUT_S} s on {name}") from error
    log = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise OffsetError(f"ngspice exited with {result.returncode} on {name}")
    return log


def load_current() -> float:
    text = os.environ.get("SIGNOFF_ILOAD", "")
    if not text:
        return DEFAULT_LOAD_A
    try:
        return float(text)
    except ValueError as error:
        raise OffsetError(f"SIGNOFF_ILOAD is not a number: {text}") from error


def run(run_dir: Path, header: Path, netlist: Path) -> Result:
    root = Path.cwd()
    levels = read_levels(run_deck("offset_op", OP_DECK, run_dir, [header, netlist, root / PARENT_NETLIST],
                                  {"load": load_current()}))
    sweep = read_sweep(run_deck("offset_ea1", EA1_DECK, run_dir, [header, root / EA1_SCHEMATIC],
                                {f"level_{name}": levels[name] for name in ("vin", "ref", "v1", "nb", "sense")}))
    ratios = read_divider(run_deck("offset_divider", DIVIDER_DECK, run_dir, [header, netlist],
                                   {"level_vin": levels["vin"], "level_vout": levels["vout"]}))
    return Result(levels, zero_current(*sweep), ratios)


def main() -> int:
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"offset: {error.args[0]} is not set", file=sys.stderr)
        return 1

    try:
        result = run(run_dir, header, netlist)
        values = figures(result)
        conditions = (f"conditions vdd {os.environ.get('SIGNOFF_VDD', '')} temp {os.environ.get('SIGNOFF_TEMP', '')} "
                      f"iload {load_current():g} seed {os.environ.get('SIGNOFF_SEED', '') or 'none'}")
    except (OffsetError, OSError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    print(conditions)
    for line in step_table_lines(result.ratios):
        print(line)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
