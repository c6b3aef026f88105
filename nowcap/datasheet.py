"""The datasheet's results table, from sign-off configurations and the values their runs left."""

from __future__ import annotations

import argparse
import csv
import math
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
HEADINGS = ("figure", "condition", "min", "typ", "max", "limit", "unit", "source", "run")
TYPICAL = "tt"
LOAD = "iload"
NOT_MEASURED = "not measured"
NO_TYPICAL = ""

# benches whose figures come from a model, and figures named model_ in other benches
MODEL_BENCHES = ("model", "network")

NOTE = ("Rows marked extracted blocks run ldo_core, ldo_pass, ldo_divider and ldo_bias each extracted from its "
        "layout, with the wire loads between them from the top drawing, and the decoder as its routed netlist at "
        "transistor level. Rows marked logic come from the decoder's Icarus bench and its routed block's timing. Typ is the tt value, and min and max run over "
        "every corner, temperature and mismatch sample of the line. A mismatch line has no single tt value, "
        "so its typ is left empty.")


class DatasheetError(Exception):
    """A configuration or a values file cannot give the table."""


@dataclass
class Config:
    path: Path
    corners: dict[str, dict] = field(default_factory=dict)
    rows: list[dict] = field(default_factory=list)
    benches: dict[str, dict] = field(default_factory=dict)
    schematic_cells: set[str] = field(default_factory=set)


@dataclass(frozen=True)
class Value:
    corner: str
    load: float | None
    temp: float | None
    sample: int | None
    value: float


@dataclass(frozen=True)
class Line:
    figure: str
    condition: str
    least: str
    typical: str
    greatest: str
    limit: str
    unit: str
    source: str
    run: str


# Configurations

def _read_toml(path: Path) -> dict:
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise DatasheetError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not TOML ({error})") from None


def _merge(config: Config, path: Path, root: Path, seen: tuple[Path, ...]) -> None:
    if path.resolve() in seen:
        raise DatasheetError(f"{path}: includes itself")
    data = _read_toml(path)

    # Included files first, so the specification's rows lead
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        _merge(config, root / include, root, seen + (path.resolve(),))

    for corner in data.get("corner", []):
        config.corners[corner["name"]] = corner
    for bench in data.get("bench", []):
        config.benches[bench["name"]] = bench
    library = data.get("library", {})
    if not library.get("layout"):
        config.schematic_cells.update(library.get("cells", []))
    for cell in data.get("cell", []):
        if cell.get("layout") == "":
            config.schematic_cells.add(cell["name"])
    for row in data.get("spec", []):
        if "name" not in row or "figure" not in row:
            raise DatasheetError(f"{path}: a [[spec]] row lacks its name or figure")
        config.rows.append(row)


def load_config(path, root=None) -> Config:
    """Rows, corners and benches of a sign-off configuration, following include from the project's root."""
    path = Path(path)
    root = Path.cwd() if root is None else Path(root)
    config = Config(path)
    _merge(config, path, root, ())
    if TYPICAL not in config.corners:
        raise DatasheetError(f"{path}: no {TYPICAL} corner")
    return config


# Values

def _loads(row: dict) -> list[float | None]:
    setting = row.get("at", {}).get(LOAD)
    return setting if isinstance(setting, list) else [setting]


def _parse_value(record: dict) -> Value:
    """One line of values.csv, whose where reads 'tt', 'fast iload=0.01' or 'tt temp=-40 sample 3'.

    A row with a statistic gives one value, whose where ends in the statistic: 'tt iload=0.005, sigma
    of 30 samples'.
    """
    words = (record["where"] or "").split(",", 1)[0].split()
    if not words:
        raise ValueError("the where column is empty")
    conditions, sample = {}, None
    rest = iter(words[1:])
    for word in rest:
        if word == "sample":
            sample = int(next(rest, ""))
        elif "=" in word:
            key, setting = word.split("=", 1)
            conditions[key] = setting
        else:
            raise ValueError(f"{word!r} in the where column is neither a condition nor a sample")
    load = float(conditions[LOAD]) if LOAD in conditions else None
    temp = float(conditions["temp"]) if "temp" in conditions else None
    return Value(words[0], load, temp, sample, float(record["value"]))


def load_values(path, config: Config) -> dict[str, list[Value]]:
    path = Path(path)
    rows = {row["name"]: row for row in config.rows}
    values: dict[str, list[Value]] = {}
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or tuple(reader.fieldnames) != VALUE_COLUMNS:
                raise DatasheetError(f"{path}: the header is not {','.join(VALUE_COLUMNS)}")
            for record in reader:
                where = f"{path}:{reader.line_num}"
                row = rows.get(record["row"])
                if row is None:
                    raise DatasheetError(f"{where}: row {record['row']} is not in {config.path}")
                try:
                    value = _parse_value(record)
                except (TypeError, ValueError) as error:
                    raise DatasheetError(f"{where}: cannot parse the line ({error})") from None
                if not math.isfinite(value.value):
                    raise DatasheetError(f"{where}: the value is {record['value']}")
                if value.corner not in config.corners:
                    raise DatasheetError(f"{where}: corner {value.corner} is not in {config.path}")
                if value.load not in _loads(row):
                    raise DatasheetError(f"{where}: the load {value.load} is not one that row {row['name']} sets")
                if record["unit"] != row.get("unit", ""):
                    raise DatasheetError(f"{where}: unit {record['unit']} differs from the row's {row.get('unit', '')}")
                values.setdefault(row["name"], []).append(value)
    except OSError as error:
        raise DatasheetError(f"{path}: cannot be read ({error.strerror})") from None
    except csv.Error as error:
        raise DatasheetError(f"{path}: not CSV ({error})") from None
    return values


# Table lines

def _number(value: float) -> str:
    return f"{value:.5g}"


def _limit(row: dict) -> str:
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"≥ {row['min']:g}"
    if "max" in row:
        return f"≤ {row['max']:g}"
    return ""


def _listed(values) -> str:
    words = [f"{value:g}" if isinstance(value, (int, float)) else str(value) for value in values]
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def _condition(row: dict, load: float | None) -> str:
    parts = []
    if load is not None:
        parts.append(f"{load * 1e3:g} mA")
    for key, setting in row.get("at", {}).items():
        if key == LOAD:
            continue
        settings = setting if isinstance(setting, list) else [setting]
        if key == "temp":
            parts.append(f"{_listed(settings)} °C")
        else:
            parts.append(f"{key} = {_listed(settings)}")
    if "samples" in row and "statistic" in row:
        parts.append(f"{row['statistic']} of {row['samples']} mismatch samples")
    elif "samples" in row:
        parts.append(f"{row['samples']} mismatch samples")
    if "corners" in row:
        parts.append(f"{_listed(row['corners'])} only")
    return ", ".join(parts)


def _typical(values: list[Value], config: Config) -> float | None:
    """The one tt value, or the one at the tt corner's own temperature when the row sweeps it."""
    candidates = [value for value in values if value.corner == TYPICAL and value.sample is None]
    if len(candidates) > 1:
        nominal = config.corners[TYPICAL].get("temp")
        candidates = [value for value in candidates if value.temp == nominal]
    return candidates[0].value if len(candidates) == 1 else None


def _source(row: dict, config: Config) -> str:
    bench_name, figure = row["figure"].split(".", 1)
    if bench_name in MODEL_BENCHES or figure.startswith("model_"):
        return "model"
    if config.benches.get(bench_name, {}).get("no_corners"):
        return "logic"
    cells = row.get("cell") or config.benches.get(bench_name, {}).get("cell") or []
    cells = [cells] if isinstance(cells, str) else cells
    if cells and all(cell in config.schematic_cells for cell in cells):
        return f"{', '.join(cells)} schematic"
    return "extracted blocks"


def lines_for(config: Config, values: dict[str, list[Value]]) -> list[Line]:
    run = f"signoff run {config.path.as_posix()}"
    lines = []
    for row in config.rows:
        figure = row.get("about", row["name"]) + (" (stretch)" if row.get("stretch") else "")
        for load in _loads(row):
            found = [value for value in values.get(row["name"], []) if value.load == load]
            if found:
                least = _number(min(value.value for value in found))
                greatest = _number(max(value.value for value in found))
                typical = _typical(found, config)
                if typical is not None:
                    typical = _number(typical)
                elif any(value.sample is not None for value in found):
                    typical = NO_TYPICAL
                else:
                    typical = NOT_MEASURED
            else:
                least = typical = greatest = NOT_MEASURED
            lines.append(Line(figure, _condition(row, load), least, typical, greatest, _limit(row),
                              row.get("unit", ""), _source(row, config), run))
    return lines


def _cell(text: str) -> str:
    # A cell of lone punctuation (the unit %) reads as a section rule in RST, so it is escaped.
    if text and not any(character.isalnum() for character in text):
        return "\\" + text
    return text


def render(lines: list[Line]) -> str:
    text = [
        ".. Generated by nowcap/datasheet.py from the sign-off values. Do not edit by hand.",
        "",
        textwrap.fill(NOTE, 100),
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    for cells in [HEADINGS] + [tuple(vars(line).values()) for line in lines]:
        text.append(f"   * - {_cell(cells[0])}")
        text.extend(f"     - {_cell(cell)}".rstrip() for cell in cells[1:])
    return "\n".join(text) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m nowcap.datasheet", description=__doc__)
    parser.add_argument("--values", required=True, help="values.csv of the regulator's sign-off run")
    parser.add_argument("--config", required=True, help="the regulator's sign-off configuration")
    parser.add_argument("--core-values", help="values.csv of the core's sign-off run")
    parser.add_argument("--core-config", help="the core's sign-off configuration")
    parser.add_argument("--root", default=".", help="the project's root, where include paths start")
    parser.add_argument("--out", help="file for the table (default: standard output)")
    arguments = parser.parse_args(argv)
    if (arguments.core_values is None) != (arguments.core_config is None):
        parser.error("--core-values and --core-config go together")

    pairs = [(arguments.config, arguments.values)]
    if arguments.core_config:
        pairs.append((arguments.core_config, arguments.core_values))
    try:
        lines = []
        for config_path, values_path in pairs:
            config = load_config(config_path, arguments.root)
            lines += lines_for(config, load_values(values_path, config))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    table = render(lines)
    if arguments.out:
        Path(arguments.out).write_text(table)
    else:
        sys.stdout.write(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
