"""The model bench: port benches at the corner, the model built from them, and the transistors' PSRR."""

from __future__ import annotations

import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nowcap.model import (
    C_FREQUENCY, G_FREQUENCY, NODES, PORTS, REPORT, ModelError, Network, OperatingPoint, Regulator,
    network_from_holds,
)

PORTS_DECK = "benches/model_ports.sp"
PSRR_DECK = "benches/model_psrr.sp"
PARENT_NETLIST = "netlist/ldo.spice"
CURVES = "psrr_curves.csv"

CHECK_FREQUENCIES = {"10k": 1e4, "100k": 1e5, "1m": 1e6}


class ModelBenchError(Exception):
    """A bench gave no usable output."""


@dataclass(frozen=True)
class PortRecord:
    op: OperatingPoint
    holds: dict[tuple[str, str, float], complex]
    noise_hz: np.ndarray
    noise: dict[str, np.ndarray]


def numbers(fields: list[str], line: str) -> list[float]:
    try:
        return [float(field) for field in fields]
    except ValueError as error:
        raise ModelBenchError(f"unreadable number in: {line.strip()}") from error


def check_log(text: str, name: str) -> None:
    for line in text.splitlines():
        if line.startswith("Error") or "simulation(s) aborted" in line:
            raise ModelBenchError(f"{name}: ngspice reported: {line.strip()}")


def read_ports(text: str) -> PortRecord:
    """Operating point, hold currents and noise densities from the port benches' log."""
    check_log(text, "model_ports")
    op: dict[str, float] = {}
    holds: dict[tuple[str, str, float], complex] = {}
    noise: dict[str, np.ndarray] = {}
    noise_hz = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        tag = fields[0]
        if tag.startswith("op_"):
            if len(fields) != 3 or fields[1] != "=":
                raise ModelBenchError(f"garbled operating point line: {line.strip()}")
            op[tag[3:]] = numbers(fields[2:], line)[0]
        elif tag == "hold":
            if len(fields) != 6 or fields[1] not in PORTS or fields[2] not in PORTS:
                raise ModelBenchError(f"garbled hold line: {line.strip()}")
            frequency, real, imag = numbers(fields[3:], line)
            key = (fields[1], fields[2], frequency)
            if key in holds:
                raise ModelBenchError(f"hold current given twice: {line.strip()}")
            holds[key] = complex(real, imag)
        elif tag == "noise_hz":
            values = np.array(numbers(fields[1:], line))
            if noise_hz is not None and not np.array_equal(values, noise_hz):
                raise ModelBenchError("noise runs disagree on their frequencies")
            noise_hz = values
        elif tag == "noise":
            if len(fields) < 3 or fields[1] not in NODES:
                raise ModelBenchError(f"garbled noise line: {line.strip()}")
            noise[fields[1]] = np.array(numbers(fields[2:], line))

    for name in ("vout", "fb", "ref"):
        if name not in op:
            raise ModelBenchError(f"no operating point for {name}")
    if noise_hz is None:
        raise ModelBenchError("no noise frequencies")
    for node in NODES:
        if node not in noise:
            raise ModelBenchError(f"no noise density for {node}")
        if len(noise[node]) != len(noise_hz):
            raise ModelBenchError(f"noise density for {node} has {len(noise[node])} points, not {len(noise_hz)}")
    return PortRecord(OperatingPoint(op["vout"], op["fb"], op["ref"]), holds, noise_hz, noise)


def read_psrr(text: str) -> tuple[np.ndarray, np.ndarray]:
    check_log(text, "model_psrr")
    found: dict[str, np.ndarray] = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in ("psrr_hz", "psrr_db"):
            found[fields[0]] = np.array(numbers(fields[1:], line))
    if set(found) != {"psrr_hz", "psrr_db"}:
        raise ModelBenchError("the transistors' PSRR run printed no curve")
    if len(found["psrr_hz"]) != len(found["psrr_db"]) or len(found["psrr_hz"]) == 0:
        raise ModelBenchError("the transistors' PSRR curve is garbled")
    return found["psrr_hz"], found["psrr_db"]


def at_frequency(frequencies: np.ndarray, values: np.ndarray, frequency: float) -> float:
    hits = np.flatnonzero(np.isclose(frequencies, frequency, rtol=1e-4))
    if len(hits) != 1:
        raise ModelBenchError(f"the transistors' curve has no point at {frequency:g} Hz")
    return float(values[hits[0]])


def figures(record: PortRecord, measured: Network, model: Regulator, psrr_hz: np.ndarray,
            psrr_db: np.ndarray) -> dict[str, float]:
    result: dict[str, float] = {}
    for label, frequency in CHECK_FREQUENCIES.items():
        transistors = at_frequency(psrr_hz, psrr_db, frequency)
        predicted = model.psrr_db(frequency)
        result[f"psrr_{label}_err_db"] = abs(predicted - transistors)
        result[f"model_psrr_{label}_db"] = predicted
        result[f"transistor_psrr_{label}_db"] = transistors
    result["model_all_entries_psrr_100k_db"] = measured.psrr_db(1e5)

    for path, (alone_db, share_pct) in model.path_shares(1e5).items():
        result[f"model_path_{path}_100k_db"] = alone_db
        result[f"model_share_{path}_100k_pct"] = share_pct
    result["model_psrr_100k_without_ea1_load_db"] = model.psrr_without_db(1e5, "ea1_load")

    result["model_offset_mv"] = record.op.offset_mv
    result["model_beta"] = record.op.beta
    result["model_divider_err_pct"] = record.op.divider_err_pct
    result["model_vout_v"] = record.op.vout_model
    result["model_noise_uvrms"] = model.output_noise_uvrms(record.noise_hz, record.noise)
    for label, *_ in REPORT:
        result[f"model_{label}"] = model.report(label)
    return result


def core_names(deck: str, netlist: str) -> str:
    """The deck's names for nets inside ldo_core, as the netlist in use spells them.

    Magic's extraction flattens the core, so ldo_ea2's shift node is xea2_shift; the schematic
    keeps the hierarchy, where it is xea2.shift.
    """
    if ".subckt ldo_ea2" in netlist.lower():
        for block in ("xea1", "xea2", "xcomp"):
            deck = deck.replace(f"xdut.xcore.{block}_", f"xdut.xcore.{block}.")
    return deck


def write_deck(source: Path, target: Path, header: Path, netlist: Path) -> None:
    body = source.read_text().splitlines(keepends=True)
    netlist_text = netlist.read_text()
    includes = [f".include {header}\n", f".include {netlist}\n", f".include {Path.cwd() / PARENT_NETLIST}\n"]
    target.write_text(core_names("".join(body[:1] + includes + body[1:]), netlist_text))


def run_deck(name: str, source: str, run_dir: Path, header: Path, netlist: Path) -> str:
    deck = run_dir / f"{name}.sp"
    write_deck(Path(source), deck, header, netlist)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise ModelBenchError(f"ngspice exited with {result.returncode} on {name}")
    return log


def write_curves(path: Path, model: Regulator, psrr_hz: np.ndarray, psrr_db: np.ndarray) -> None:
    network = model.network()
    lines = ["frequency_hz,transistor_psrr_db,model_psrr_db"]
    for frequency, transistors in zip(psrr_hz, psrr_db):
        lines.append(f"{frequency:.6g},{transistors:.4f},{network.psrr_db(frequency):.4f}")
    path.write_text("\n".join(lines) + "\n")


def main() -> int:
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"model: {error.args[0]} is not set", file=sys.stderr)
        return 1

    try:
        record = read_ports(run_deck("model_ports", PORTS_DECK, run_dir, header, netlist))
        psrr_hz, psrr_db = read_psrr(run_deck("model_psrr", PSRR_DECK, run_dir, header, netlist))
        measured = network_from_holds(record.holds)
        model = Regulator.from_network(measured)
        result = figures(record, measured, model, psrr_hz, psrr_db)
        write_curves(run_dir / CURVES, model, psrr_hz, psrr_db)
    except (ModelBenchError, ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"note: conductances read at {G_FREQUENCY:g} Hz, capacitances at {C_FREQUENCY:g} Hz")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
