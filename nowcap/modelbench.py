"""The model bench: the whole regulator for its levels, the block benches at those levels and the
three-stage model from them beside the transistors; with --network, the measured network as a check."""

from __future__ import annotations

import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nowcap import model
from nowcap.network import (
    NODES, PORTS, REPORT, ModelError, Network, OperatingPoint, Regulator, network_from_holds,
)

REGULATOR_DECK = "benches/model_regulator.sp"
BLOCKS_DECK = "benches/model_blocks.sp"
PORTS_DECK = "benches/model_ports.sp"
PARENT_NETLIST = "netlist/ldo.spice"
CURVES = "psrr_curves.csv"
ROOTS = "poles_zeros.csv"

CHECK_FREQUENCIES = {"10k": 1e4, "100k": 1e5, "1m": 1e6, "10m": 1e7}
LEVELS = ("vin", "ref", "fb", "vout", "gate", "nb", "sense", "v1")

# Nets whose extracted wire load the block benches carry: the core's nets by their names in the
# extraction, and the nets between blocks by their estimates in ldo_open
CORE_WIRES = {"v1": "v1", "fb": "fb", "ref": "ref", "gate": "gate", "vout": "vout", "nb": "nb", "sense": "sense"}
TOP_WIRES = {"gate_top": "cw_gate", "vout_top": "cw_vout", "fbtap": "cw_fbtap", "nb": "cw_nb", "sense": "cw_sense"}

# Block ports that carry a noise current, the model's node each enters, and the block it is booked to
NOISE_PORTS = {
    "ea1_v1": ("v1", "ea1"),
    "ea2_gate": ("gate", "ea2"),
    "comp_gate": ("gate", "comp"),
    "comp_vout": ("vout", "comp"),
    "comp_buffer": ("buffer", "comp"),
    "comp_zero": ("zero", "comp"),
    "pass_gate": ("gate", "pass"),
    "pass_vout": ("vout", "pass"),
    "pass_fbtap": ("fb", "divider"),
    "pass_sense": ("sense", "pass"),
    "bias_nb": ("nb", "bias"),
}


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


def read_noise(text: str, names) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Noise densities by name, each over the frequencies that every noise run shares."""
    noise: dict[str, np.ndarray] = {}
    noise_hz = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "noise_hz":
            values = np.array(numbers(fields[1:], line))
            if noise_hz is not None and not np.array_equal(values, noise_hz):
                raise ModelBenchError("noise runs disagree on their frequencies")
            noise_hz = values
        elif fields[0] == "noise":
            if len(fields) < 3 or fields[1] not in names:
                raise ModelBenchError(f"garbled noise line: {line.strip()}")
            noise[fields[1]] = np.array(numbers(fields[2:], line))
    if noise_hz is None:
        raise ModelBenchError("no noise frequencies")
    for name in names:
        if name not in noise:
            raise ModelBenchError(f"no noise density for {name}")
        if len(noise[name]) != len(noise_hz):
            raise ModelBenchError(f"noise density for {name} has {len(noise[name])} points, not {len(noise_hz)}")
    return noise_hz, noise


def read_ports(text: str) -> PortRecord:
    """Operating point, hold currents and noise densities from the port benches' log."""
    check_log(text, "model_ports")
    op: dict[str, float] = {}
    holds: dict[tuple[str, str, float], complex] = {}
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

    for name in ("vout", "fb", "ref"):
        if name not in op:
            raise ModelBenchError(f"no operating point for {name}")
    noise_hz, noise = read_noise(text, NODES)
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


def network_figures(record: PortRecord, measured: Network, network: Regulator, psrr_hz: np.ndarray,
                    psrr_db: np.ndarray) -> dict[str, float]:
    """The measured network's PSRR beside the transistors', with its branch readings."""
    result: dict[str, float] = {}
    for label, frequency in CHECK_FREQUENCIES.items():
        predicted = network.psrr_db(frequency)
        result[f"network_psrr_{label}_db"] = predicted
        result[f"network_psrr_{label}_err_db"] = abs(predicted - at_frequency(psrr_hz, psrr_db, frequency))
    result["network_all_entries_psrr_100k_db"] = measured.psrr_db(1e5)
    result["network_noise_uvrms"] = network.output_noise_uvrms(record.noise_hz, record.noise)
    for label, *_ in REPORT:
        result[f"network_{label}"] = network.report(label)
    return result


@dataclass(frozen=True)
class RegulatorRecord:
    levels: dict[str, float]
    psrr_hz: np.ndarray
    psrr_db: np.ndarray
    loop: dict[str, float]


def read_regulator(text: str) -> RegulatorRecord:
    """Levels, the supply curve, the loop's margins and the output noise of the whole regulator."""
    check_log(text, "model_regulator")
    levels: dict[str, float] = {}
    loop: dict[str, float] = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].startswith("level_"):
            if len(fields) != 3 or fields[1] != "=":
                raise ModelBenchError(f"garbled level line: {line.strip()}")
            levels[fields[0][6:]] = numbers(fields[2:], line)[0]
        elif fields[0] in ("loop_pm_deg", "loop_gm_db", "loop_ugf_hz", "noise_uvrms"):
            if len(fields) != 2:
                raise ModelBenchError(f"garbled line: {line.strip()}")
            loop[fields[0]] = numbers(fields[1:], line)[0]
    for name in LEVELS:
        if name not in levels:
            raise ModelBenchError(f"no level for {name}")
    for name in ("loop_pm_deg", "loop_ugf_hz", "noise_uvrms"):
        if name not in loop:
            raise ModelBenchError(f"the regulator printed no {name}")
    psrr_hz, psrr_db = read_psrr(text)
    return RegulatorRecord(levels, psrr_hz, psrr_db, loop)


@dataclass(frozen=True)
class BlockRecord:
    blocks: model.Blocks
    noise_hz: np.ndarray
    noise: dict[str, np.ndarray]


def read_blocks(text: str) -> BlockRecord:
    """The block benches' admittances and noise currents."""
    check_log(text, "model_blocks")
    table: dict[tuple[str, str, float], complex] = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "y":
            if len(fields) != 6:
                raise ModelBenchError(f"garbled admittance line: {line.strip()}")
            frequency, real, imag = numbers(fields[3:], line)
            table[(fields[1], fields[2], frequency)] = complex(real, imag)
    if not table:
        raise ModelBenchError("the block benches printed no admittance")
    noise_hz, noise = read_noise(text, NOISE_PORTS)
    return BlockRecord(model.Blocks(table), noise_hz, noise)


def core_wires(netlist: str) -> dict[str, float]:
    """Total extracted capacitance on each core net, from the sign-off's netlist of ldo_core."""
    lower = netlist.lower()
    start = lower.find(".subckt ldo_core")
    if start < 0:
        raise ModelBenchError("the sign-off's netlist holds no ldo_core")
    end = lower.find(".ends", start)
    totals: dict[str, float] = {}
    for line in netlist[start:end].splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "cC":
            for net in fields[1:3]:
                totals[net] = totals.get(net, 0.0) + spice_number(fields[3])
    return totals


def top_wires(parent: str) -> dict[str, float]:
    """The estimated wire loads between blocks in ldo_open."""
    loads = {}
    for line in parent.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].startswith("cw_"):
            loads[fields[0]] = spice_number(fields[3])
    return loads


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text: str) -> float:
    lower = text.lower()
    try:
        if lower[-1] in SUFFIXES:
            return float(lower[:-1]) * SUFFIXES[lower[-1]]
        return float(lower)
    except (ValueError, IndexError):
        raise ModelBenchError(f"unreadable value {text}") from None


def wire_loads(netlist: str, parent: str) -> dict[str, float]:
    """The wire loads each block bench carries, the core's extracted and the estimates between blocks."""
    core, top = core_wires(netlist), top_wires(parent)
    loads = {}
    for name, net in CORE_WIRES.items():
        if net not in core:
            raise ModelBenchError(f"the extracted core has no capacitance on {net}")
        loads[name] = core[net]
    for name, element in TOP_WIRES.items():
        if element not in top:
            raise ModelBenchError(f"ldo_open has no wire load {element}")
        loads[name] = loads.get(name, 0.0) + top[element]
    return loads


def noise_sources(record: BlockRecord, supply: model.Supply, temp_c: float) -> list[model.NoiseSource]:
    """Each port's noise current; one into nb spreads as the supply's bias path does."""
    sources = []
    for port, (node, block) in NOISE_PORTS.items():
        if node == "nb":
            sources.append(model.NoiseSource(block, node, record.noise[port], supply.nb_into, supply.nb_self))
        else:
            sources.append(model.NoiseSource(block, node, record.noise[port]))
    sources.append(model.ref_noise(temp_c, record.noise_hz))
    return sources


def model_figures(regulator: RegulatorRecord, blocks: BlockRecord, stages: model.Stages, supply: model.Supply,
                  temp_c: float) -> dict[str, float]:
    result: dict[str, float] = {}
    for label, frequency in CHECK_FREQUENCIES.items():
        transistors = at_frequency(regulator.psrr_hz, regulator.psrr_db, frequency)
        predicted = model.psrr_db(stages, supply, frequency)
        result[f"psrr_{label}_err_db"] = abs(predicted - transistors)
        result[f"model_psrr_{label}_db"] = predicted
        result[f"transistor_psrr_{label}_db"] = transistors
    for label, frequency in CHECK_FREQUENCIES.items():
        for path, (alone_db, share_pct) in model.path_shares(stages, supply, frequency).items():
            result[f"model_path_{path}_{label}_db"] = alone_db
            result[f"model_share_{path}_{label}_pct"] = share_pct

    margins = model.margins(stages)
    result["model_pm_deg"] = margins.pm_deg
    result["loop_pm_deg"] = regulator.loop["loop_pm_deg"]
    result["pm_err_deg"] = abs(margins.pm_deg - regulator.loop["loop_pm_deg"])
    result["model_ugf_hz"] = margins.ugf_hz
    result["loop_ugf_hz"] = regulator.loop["loop_ugf_hz"]
    if margins.gm_db is not None:
        result["model_gm_db"] = margins.gm_db
    if "loop_gm_db" in regulator.loop and regulator.loop["loop_gm_db"] < 500:
        result["loop_gm_db"] = regulator.loop["loop_gm_db"]
    result["model_dc_gain_db"] = margins.dc_gain_db

    spectra = model.noise_spectra(stages, blocks.noise_hz, noise_sources(blocks, supply, temp_c))
    total = sum(spectra.values())
    result["model_noise_uvrms"] = model.integrated_uvrms(blocks.noise_hz, total)
    result["transistor_noise_uvrms"] = regulator.loop["noise_uvrms"]
    for block, power in spectra.items():
        result[f"model_noise_{block}_uvrms"] = model.integrated_uvrms(blocks.noise_hz, power)
        result[f"model_noise_share_{block}_pct"] = 100 * float(np.trapezoid(power, blocks.noise_hz)
                                                             / np.trapezoid(total, blocks.noise_hz))

    for name, value in stages.__dict__.items():
        if isinstance(value, float):
            result[f"model_{name}"] = value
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


def write_deck(source: Path, target: Path, header: Path, netlist: Path, parent: bool = True,
               params: dict[str, float] | None = None) -> None:
    """The deck with the sign-off's models and cells, ldo_open when it needs it, and its levels."""
    body = source.read_text().splitlines(keepends=True)
    netlist_text = netlist.read_text()
    lines = [f".include {header}\n", f".include {netlist}\n"]
    if parent:
        lines.append(f".include {Path.cwd() / PARENT_NETLIST}\n")
    for name, value in (params or {}).items():
        lines.append(f".param {name} = {value!r}\n")
    text = "".join(body[:1] + lines + body[1:]).replace(".include netlist/", f".include {Path.cwd()}/netlist/")
    target.write_text(core_names(text, netlist_text))


def run_deck(name: str, source: str, run_dir: Path, header: Path, netlist: Path, parent: bool = True,
             params: dict[str, float] | None = None) -> str:
    deck = run_dir / f"{name}.sp"
    write_deck(Path(source), deck, header, netlist, parent, params)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise ModelBenchError(f"ngspice exited with {result.returncode} on {name}")
    return log


def write_curves(path: Path, stages: model.Stages, supply: model.Supply, psrr_hz: np.ndarray,
                 psrr_db: np.ndarray) -> None:
    lines = ["frequency_hz,transistor_psrr_db,model_psrr_db"]
    for frequency, transistors in zip(psrr_hz, psrr_db):
        lines.append(f"{frequency:.6g},{transistors:.4f},{model.psrr_db(stages, supply, frequency):.4f}")
    path.write_text("\n".join(lines) + "\n")


def write_network_curves(path: Path, network: Regulator, psrr_hz: np.ndarray, psrr_db: np.ndarray) -> None:
    measured = network.network()
    lines = ["frequency_hz,transistor_psrr_db,network_psrr_db"]
    for frequency, transistors in zip(psrr_hz, psrr_db):
        lines.append(f"{frequency:.6g},{transistors:.4f},{measured.psrr_db(frequency):.4f}")
    path.write_text("\n".join(lines) + "\n")


def write_roots(path: Path, poles: np.ndarray, zeros: np.ndarray) -> None:
    lines = ["kind,real_hz,imag_hz"]
    lines += [f"pole,{root.real:.6g},{root.imag:.6g}" for root in poles]
    lines += [f"zero,{root.real:.6g},{root.imag:.6g}" for root in zeros]
    path.write_text("\n".join(lines) + "\n")


def main(argv: list[str] | None = None) -> int:
    """The model bench, or with --network the measured network beside the transistors."""
    network_only = "--network" in (sys.argv[1:] if argv is None else argv)
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        print(f"model: {error.args[0]} is not set", file=sys.stderr)
        return 1

    try:
        regulator = read_regulator(run_deck("model_regulator", REGULATOR_DECK, run_dir, header, netlist))
        if network_only:
            ports = read_ports(run_deck("model_ports", PORTS_DECK, run_dir, header, netlist))
            measured = network_from_holds(ports.holds)
            network = Regulator.from_network(measured)
            result = network_figures(ports, measured, network, regulator.psrr_hz, regulator.psrr_db)
            for label, frequency in CHECK_FREQUENCIES.items():
                result[f"transistor_psrr_{label}_db"] = at_frequency(regulator.psrr_hz, regulator.psrr_db, frequency)
            write_network_curves(run_dir / CURVES, network, regulator.psrr_hz, regulator.psrr_db)
        else:
            params = {f"level_{name}": regulator.levels[name] for name in LEVELS}
            wires = wire_loads(netlist.read_text(), (Path.cwd() / PARENT_NETLIST).read_text())
            params.update({f"wire_{name}": value for name, value in wires.items()})
            blocks = read_blocks(run_deck("model_blocks", BLOCKS_DECK, run_dir, header, netlist, False, params))
            stages = model.stages_from(blocks.blocks)
            supply = model.supply_from(blocks.blocks)
            result = model_figures(regulator, blocks, stages, supply, temp_c)
            write_curves(run_dir / CURVES, stages, supply, regulator.psrr_hz, regulator.psrr_db)
            poles, zeros = model.poles_zeros(stages)
            write_roots(run_dir / ROOTS, poles, zeros)
    except (ModelBenchError, ModelError, model.ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    if not network_only:
        print(f"note: block admittances read at {model.G_HZ:g} Hz for conductance and {model.C_HZ:g} Hz "
              "for capacitance")
        for kind, roots in (("poles", poles), ("zeros", zeros)):
            print(f"note: {kind} of T(s) in Hz: " + ", ".join(f"{root.real:.4g}{root.imag:+.4g}j" for root in roots))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
