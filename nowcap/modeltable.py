"""The datasheet's model tables, from the model bench's run folders."""

from __future__ import annotations

import argparse
import csv
import sys
from pathlib import Path

CORNERS = ("tt", "slow", "fast")
LOADS = {"0.0005": "0.5 mA", "0.01": "10 mA"}
PATHS = {
    "ea1_load": "ldo_ea1's load",
    "pass": "pass device's source",
    "sense": "sense finger",
    "other": "fb and ref",
    "ea2": "ldo_ea2",
    "nb": "bias line",
    "comp": "follower's drain",
}
NOISE_BLOCKS = {
    "ea1": "ldo_ea1",
    "divider": "divider",
    "ref": "reference's 10 kOhm",
    "bias": "ldo_bias",
    "ea2": "ldo_ea2",
    "pass": "ldo_pass",
    "comp": "ldo_comp",
}
LISTED_HZ = 2e8


class TableError(Exception):
    """A run folder cannot give the tables."""


def read_figures(path: Path) -> dict[str, float]:
    figures = {}
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"{path}: cannot be read ({error.strerror})") from None
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=":
            try:
                figures[fields[0]] = float(fields[2])
            except ValueError:
                raise TableError(f"{path}: unreadable figure: {line.strip()}") from None
    if not figures:
        raise TableError(f"{path}: holds no figure")
    return figures


def read_roots(path: Path) -> list[tuple[str, complex]]:
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise TableError(f"{path}: cannot be read ({error.strerror})") from None
    try:
        return [(row["kind"], complex(float(row["real_hz"]), float(row["imag_hz"]))) for row in rows]
    except (KeyError, TypeError, ValueError):
        raise TableError(f"{path}: a row does not parse") from None


def frequency(hz: float) -> str:
    size = abs(hz)
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if size >= scale:
            return f"{hz / scale:.3g} {unit}"
    return f"{hz:.3g} Hz"


def root_text(root: complex) -> str:
    """A root as the frequency of its real part, with the imaginary part for a complex pair."""
    if abs(root.imag) < 1e-6 * abs(root):
        return frequency(root.real)
    return f"{frequency(root.real)} +/- j{frequency(abs(root.imag))}"


def roots_cell(roots: list[tuple[str, complex]], kind: str) -> str:
    chosen = [root for what, root in roots if what == kind and abs(root) < LISTED_HZ and root.imag >= 0]
    return ", ".join(root_text(root) for root in chosen)


def table(title: str, columns: list[str], rows: list[list[str]]) -> list[str]:
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [columns] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def pair(figures: dict[str, float], model: str, transistors: str, digits: int = 1) -> str:
    if model not in figures or transistors not in figures:
        return "not printed"
    return f"{figures[model]:.{digits}f} / {figures[transistors]:.{digits}f}"


def build(runs: Path, run: str) -> str:
    figures, roots = {}, {}
    for corner in CORNERS:
        for load in LOADS:
            folder = runs / "model" / f"{corner}_iload_{load}"
            figures[(corner, load)] = read_figures(folder / "command.log")
            roots[(corner, load)] = read_roots(folder / "poles_zeros.csv")

    keys = [(corner, load) for corner in CORNERS for load in LOADS]
    columns = ["figure"] + [f"{corner}, {LOADS[load]}" for corner, load in keys]
    loop_rows = [
        ["phase margin, model / loop bench (deg)"] + [pair(figures[key], "model_pm_deg", "loop_pm_deg") for key in keys],
        ["gain margin, model / loop bench (dB)"] + [pair(figures[key], "model_gm_db", "loop_gm_db") for key in keys],
        ["unity-gain frequency, model / loop bench (MHz)"]
        + [f"{figures[key]['model_ugf_hz'] / 1e6:.2f} / {figures[key]['loop_ugf_hz'] / 1e6:.2f}" for key in keys],
    ]
    for label, name in (("10 kHz", "10k"), ("100 kHz", "100k"), ("1 MHz", "1m"), ("10 MHz", "10m")):
        loop_rows.append([f"PSRR at {label}, model / transistors (dB)"]
                         + [pair(figures[key], f"model_psrr_{name}_db", f"transistor_psrr_{name}_db") for key in keys])
    for label, name in (("100 kHz", "100k"), ("1 MHz", "1m")):
        for path, words in PATHS.items():
            loop_rows.append([f"share at {label}: {words} (%)"]
                             + [f"{figures[key][f'model_share_{path}_{name}_pct']:.1f}" for key in keys])
    loop_rows.append(["output noise, model / .noise (uVrms)"]
                     + [pair(figures[key], "model_noise_uvrms", "transistor_noise_uvrms") for key in keys])
    for block, words in NOISE_BLOCKS.items():
        loop_rows.append([f"noise share: {words} (%)"]
                         + [f"{figures[key][f'model_noise_share_{block}_pct']:.1f}" for key in keys])

    root_rows = []
    for key in keys:
        corner, load = key
        root_rows.append([f"{corner}, {LOADS[load]}", roots_cell(roots[key], "pole"), roots_cell(roots[key], "zero")])

    lines = [f".. Generated by nowcap/modeltable.py from the run folders of {run}; do not edit.", ""]
    lines += table(f"Model and transistors (model bench, ``{run}``)", columns, loop_rows)
    lines += table(f"Poles and zeros of T(s) below 200 MHz, left half-plane negative (model bench, ``{run}``)",
                   ["corner, load", "poles", "zeros"], root_rows)
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, required=True, help="the spec folder of a sign-off run")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--run", default="signoff run signoff/ldo.toml", help="the command named as the source")
    args = parser.parse_args(argv)
    try:
        text = build(args.runs, args.run)
    except (TableError, KeyError) as error:
        print(f"modeltable: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
