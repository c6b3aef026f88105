"""Device sizes from the gm/ID tables, checked against the cell netlists."""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from nowcap.gmid import DEVICES, GmIdError, load_table

# Allowed deviation of the netlist's W per finger from the computed one
TOLERANCE = 0.15

MODEL_PREFIX = "sky130_fd_pr__"

TARGET_KEYS = {
    "cell": str,
    "instances": list,
    "model": str,
    "l_um": (int, float),
    "gm_id": (int, float),
    "id_ua": (int, float),
    "reason": str,
}

# L in the netlist must equal the entry's L to this relative tolerance
LENGTH_MATCH = 1e-6

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.IGNORECASE)


class SizingError(Exception):
    pass


# Targets


@dataclass(frozen=True)
class Target:
    cell: str
    instances: tuple
    model: str
    l_um: float
    gm_id: float
    id_ua: float
    reason: str

    @property
    def fingers(self):
        return len(self.instances)


def load_targets(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: targets file not found")
    try:
        with open(path, "rb") as stream:
            document = tomllib.load(stream)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None

    extra = sorted(set(document) - {"device"})
    if extra:
        raise SizingError(f"{path}: unknown top-level key {', '.join(extra)}")
    entries = document.get("device")
    if not isinstance(entries, list) or not entries:
        raise SizingError(f"{path}: no [[device]] entries")

    targets = []
    seen = set()
    for number, entry in enumerate(entries, start=1):
        where = f"{path}: device entry {number}"
        unknown = sorted(set(entry) - set(TARGET_KEYS))
        if unknown:
            raise SizingError(f"{where}: unknown key {', '.join(unknown)}")
        missing = [key for key in TARGET_KEYS if key not in entry]
        if missing:
            raise SizingError(f"{where}: missing key {', '.join(missing)}")
        for key, kind in TARGET_KEYS.items():
            if not isinstance(entry[key], kind) or isinstance(entry[key], bool):
                raise SizingError(f"{where}: {key} has the wrong type")

        instances = entry["instances"]
        if not instances or not all(isinstance(name, str) and name for name in instances):
            raise SizingError(f"{where}: instances must be a non-empty list of names")
        for name in instances:
            key = (entry["cell"], name.lower())
            if key in seen:
                raise SizingError(f"{where}: {entry['cell']} {name} is listed twice")
            seen.add(key)

        if entry["model"] not in DEVICES:
            raise SizingError(f"{where}: model {entry['model']} has no gm/ID table (known: {', '.join(DEVICES)})")
        for key in ("l_um", "gm_id", "id_ua"):
            if not entry[key] > 0:
                raise SizingError(f"{where}: {key} must be positive")
        if not entry["reason"].strip():
            raise SizingError(f"{where}: reason is empty")

        targets.append(
            Target(
                cell=entry["cell"],
                instances=tuple(instances),
                model=entry["model"],
                l_um=float(entry["l_um"]),
                gm_id=float(entry["gm_id"]),
                id_ua=float(entry["id_ua"]),
                reason=entry["reason"],
            )
        )
    return targets


class Tables:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.loaded = {}

    def get(self, model):
        if model not in self.loaded:
            path = self.folder / f"{model}.csv"
            if not path.is_file():
                raise SizingError(f"{path} not found, run make gmid first")
            try:
                self.loaded[model] = load_table(path)
            except GmIdError as error:
                raise SizingError(str(error)) from None
        return self.loaded[model]


def width_per_finger(target, tables):
    try:
        point = tables.get(target.model).at(target.l_um, target.gm_id)
    except GmIdError as error:
        raise SizingError(str(error)) from None
    return target.id_ua * 1e-6 / (target.fingers * point.id_per_um)


# Netlist parsing


@dataclass(frozen=True)
class Instance:
    name: str
    model: str
    nodes: tuple
    params: dict
    subckt: str
    path: Path
    line: int

    def number(self, key, default=None):
        if key not in self.params:
            if default is None:
                raise SizingError(f"{self.path}:{self.line}: {self.name} has no {key}=")
            return default
        return parse_number(self.params[key], f"{self.path}:{self.line}: {self.name} {key}")

    @property
    def w(self):
        return self.number("w")

    @property
    def l(self):
        return self.number("l")

    @property
    def nf(self):
        return self.number("nf", 1.0)

    @property
    def m(self):
        return self.number("m", 1.0)


def parse_number(text, what):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise SizingError(f"{what}: {text!r} is not a plain number")
    value = float(match.group(1))
    suffix = match.group(2)
    if suffix:
        value *= SUFFIXES[suffix.lower()]
    return value


def strip_comment(text):
    # A '$' opens a comment only after white space, as in ngspice, so names like a$b survive
    text = text.split(";", 1)[0]
    match = re.search(r"(^|\s)\$", text)
    if match:
        text = text[: match.start()]
    return text.rstrip()


def logical_lines(path):
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        text = strip_comment(stripped)
        if text.startswith("+"):
            if not lines:
                raise SizingError(f"{path}:{number}: continuation line with nothing to continue")
            first, previous = lines[-1]
            lines[-1] = (first, previous + " " + text[1:].strip())
        elif text:
            lines.append((number, text))
    return lines


def parse_instance(text, path, line, subckt):
    text = re.sub(r"\s*=\s*", "=", text)
    tokens = text.split()
    positional = [token for token in tokens[1:] if "=" not in token]
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = value
    if len(positional) < 2:
        raise SizingError(f"{path}:{line}: {tokens[0]} has no subcircuit name")
    return Instance(
        name=tokens[0],
        model=positional[-1],
        nodes=tuple(positional[:-1]),
        params=params,
        subckt=subckt,
        path=Path(path),
        line=line,
    )


def find_instance(path, name):
    path = Path(path)
    if not name.lower().startswith("x"):
        raise SizingError(f"{name} is not a subcircuit instance, the SKY130 devices are X lines")
    if not path.is_file():
        raise SizingError(f"{path} not found")

    found = []
    subckt = None
    for line, text in logical_lines(path):
        first = text.split()[0].lower()
        if first == ".subckt":
            subckt = text.split()[1]
        elif first == ".ends":
            subckt = None
        elif first == name.lower():
            found.append(parse_instance(text, path, line, subckt))

    if not found:
        raise SizingError(f"{path}: instance {name} not found")
    if len(found) > 1:
        lines = ", ".join(str(instance.line) for instance in found)
        raise SizingError(f"{path}: instance {name} appears more than once (lines {lines})")
    return found[0]


# Netlist check


def netlist_path(target, netlist_dir):
    return Path(netlist_dir) / f"{target.cell}.spice"


def check_instance(target, name, netlist_dir, width):
    instance = find_instance(netlist_path(target, netlist_dir), name)
    where = f"{instance.path}:{instance.line}: {instance.name}"

    expected = MODEL_PREFIX + target.model
    if instance.model.lower() != expected:
        raise SizingError(f"{where} is {instance.model}, sizing.toml says {expected}")
    if not math.isclose(instance.l, target.l_um, rel_tol=LENGTH_MATCH):
        raise SizingError(f"{where} has l={instance.l:g}, sizing.toml says {target.l_um:g}")

    # Every listed instance counts as one finger, so nf and m must stay at 1
    if instance.nf * instance.m != 1:
        raise SizingError(f"{where} has nf={instance.nf:g} m={instance.m:g}, sizing.toml counts it as one finger")

    error = instance.w / width - 1
    if abs(error) > TOLERANCE:
        raise SizingError(
            f"{where} has w={instance.w:g} um, the table gives {width:.3g} um per finger "
            f"({error:+.0%}, the limit is {TOLERANCE:.0%})"
        )
    return instance


# Report


def report(targets, tables, netlist_dir):
    header = ("cell", "instances", "device", "L um", "gm/ID", "ID uA", "fingers", "W/finger um", "netlist W um", "check")
    rows = []
    problems = []
    for target in targets:
        width = width_per_finger(target, tables)

        widths = []
        failed = False
        for name in target.instances:
            try:
                instance = find_instance(netlist_path(target, netlist_dir), name)
                widths.append(f"{instance.w:g}")
                check_instance(target, name, netlist_dir, width)
            except SizingError as error:
                failed = True
                problems.append(f"{target.cell} {name}: {error}")

        rows.append(
            (
                target.cell,
                ",".join(target.instances),
                target.model,
                f"{target.l_um:g}",
                f"{target.gm_id:g}",
                f"{target.id_ua:g}",
                str(target.fingers),
                f"{width:.3g}",
                "/".join(dict.fromkeys(widths)) or "-",
                "fail" if failed else "ok",
            )
        )

    sizes = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    lines = ["  ".join(cell.ljust(size) for cell, size in zip(row, sizes)).rstrip() for row in [header] + rows]
    lines.insert(1, "  ".join("-" * size for size in sizes))
    if problems:
        lines.append("")
        lines.extend(problems)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nowcap.sizing")
    parser.add_argument("--tables", type=Path, default=Path("build/gmid"))
    parser.add_argument("--targets", type=Path, default=Path("netlist/sizing.toml"))
    arguments = parser.parse_args(argv)

    try:
        targets = load_targets(arguments.targets)
        print(report(targets, Tables(arguments.tables), arguments.targets.parent))
    except SizingError as error:
        sys.exit(f"sizing: {error}")


if __name__ == "__main__":
    main()
