"""Small-signal model of the regulator, built from admittances measured at its operating point."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

SUPPLY = "vin"
NODES = ("ref", "fb", "nb", "v1", "shift", "mirror", "gate", "vout", "buffer", "zero")
PORTS = (SUPPLY,) + NODES

VREF = 0.8
BETA_DRAWN = 4 / 6  # four bottom segments of six

# Frequencies at which the port benches read conductance and capacitance
G_FREQUENCY = 1e3
C_FREQUENCY = 1e6

# Each ac hold is 1 F in series with its source
HOLD_F = 1.0

# The supply column of the network, split by the devices that carry vin into each node
SUPPLY_PATHS = {
    "pass": ("vout",),
    "ea2": ("mirror", "gate"),
    "ea1_load": ("v1",),
    "nb": ("nb",),
    "other": ("ref", "fb", "shift", "buffer", "zero"),
}

# Named branches for the report: name, row, column, part (g or c), sign, scale to the unit
BRANCHES = (
    ("gm1_us", "v1", "fb", "g", -1, 1e6),
    ("ea1_out_us", "v1", "v1", "g", 1, 1e6),
    ("ea1_supply_us", "v1", SUPPLY, "g", -1, 1e6),
    ("cm1_pf", "v1", "vout", "c", -1, 1e12),
    ("shift_gm_us", "shift", "v1", "g", -1, 1e6),
    ("cs_gm_us", "mirror", "shift", "g", 1, 1e6),
    ("mirror_gm_us", "gate", "mirror", "g", 1, 1e6),
    ("ea2_supply_us", "gate", SUPPLY, "g", -1, 1e6),
    ("gate_out_us", "gate", "gate", "g", 1, 1e6),
    ("pass_gm_ms", "vout", "gate", "g", 1, 1e3),
    ("pass_cgs_pf", "gate", SUPPLY, "c", -1, 1e12),
    ("gate_vout_pf", "gate", "vout", "c", -1, 1e12),
    ("buffer_gm_us", "buffer", "vout", "g", -1, 1e6),
    ("rz_kohm", "buffer", "zero", "r", -1, 1e-3),
    ("cm2_pf", "zero", "gate", "c", -1, 1e12),
    ("vout_pf", "vout", "vout", "c", 1, 1e12),
)


class ModelError(Exception):
    """The measured network cannot give a model."""


def index(node: str) -> int:
    return PORTS.index(node)


@dataclass(frozen=True)
class Network:
    """Nodal equations (G + jwC) v = i over PORTS, with vin as the driven port.

    conductance[k, j] and capacitance[k, j] give the current that leaves node k into the
    network for one volt on node j, so a transconductance gm from j into k is -gm here.
    """

    conductance: np.ndarray
    capacitance: np.ndarray

    def admittance(self, frequency: float) -> np.ndarray:
        return self.conductance + 2j * np.pi * frequency * self.capacitance

    def node_admittance(self, frequency: float) -> np.ndarray:
        return self.admittance(frequency)[1:, 1:]

    def solve(self, frequency: float, injection: np.ndarray) -> np.ndarray:
        """Node voltages for currents injected into NODES."""
        try:
            return np.linalg.solve(self.node_admittance(frequency), injection)
        except np.linalg.LinAlgError as error:
            raise ModelError(f"network is singular at {frequency:g} Hz") from error

    def supply_response(self, frequency: float, rows: tuple[str, ...] | None = None) -> np.ndarray:
        """Node voltages per volt on vin, through the supply entries of the given rows."""
        column = self.admittance(frequency)[1:, 0].copy()
        if rows is not None:
            keep = np.array([node in rows for node in NODES])
            column[~keep] = 0
        return self.solve(frequency, -column)

    def psrr_db(self, frequency: float) -> float:
        vout = self.supply_response(frequency)[NODES.index("vout")]
        return float(-20 * np.log10(abs(vout)))

    def psrr_without_db(self, frequency: float, path: str) -> float:
        """PSRR with one supply path left out, as a model without it would read."""
        rows = tuple(node for name, nodes in SUPPLY_PATHS.items() if name != path for node in nodes)
        vout = self.supply_response(frequency, rows)[NODES.index("vout")]
        return float(-20 * np.log10(abs(vout)))

    def path_shares(self, frequency: float) -> dict[str, tuple[float, float]]:
        """Each supply path's PSRR alone (dB) and its share of the output (%).

        The share is the path's output projected on the total, so the shares add to 100 and a
        path that cancels another's reads negative.
        """
        out = NODES.index("vout")
        total = self.supply_response(frequency)[out]
        shares = {}
        for name, rows in SUPPLY_PATHS.items():
            part = self.supply_response(frequency, rows)[out]
            alone_db = float(-20 * np.log10(abs(part))) if part != 0 else float("inf")
            share_pct = float(100 * (part * np.conj(total)).real / abs(total) ** 2)
            shares[name] = (alone_db, share_pct)
        return shares

    def output_noise_uvrms(self, frequencies: np.ndarray, densities: dict[str, np.ndarray]) -> float:
        """Output noise over the band, from uncorrelated noise currents into the nodes (A/rtHz)."""
        out = NODES.index("vout")
        spectrum = np.zeros(len(frequencies))
        for point, frequency in enumerate(frequencies):
            transfer = np.linalg.inv(self.node_admittance(frequency))[out]
            for node, density in densities.items():
                spectrum[point] += abs(transfer[NODES.index(node)]) ** 2 * density[point] ** 2
        return float(1e6 * np.sqrt(np.trapezoid(spectrum, frequencies)))

    def branch(self, name: str) -> float:
        for label, row, column, part, sign, scale in BRANCHES:
            if label == name:
                k, j = index(row), index(column)
                if part == "g":
                    return sign * scale * self.conductance[k, j]
                if part == "c":
                    return sign * scale * self.capacitance[k, j]
                if self.conductance[k, j] == 0:
                    raise ModelError(f"no conductance between {row} and {column} for {name}")
                return scale / (sign * self.conductance[k, j])
        raise KeyError(name)


def network_from_holds(holds: dict[tuple[str, str, float], complex]) -> Network:
    """The network from the port benches' hold currents.

    holds[(row, column, frequency)] is the current that flows from node row into its 1 F hold
    while column's source is at 1 V and the rest at 0. The node voltages differ from the
    sources by that current across the hold, so we solve for the admittance with the true
    voltages: Y = -I V^-1.
    """
    size = len(PORTS)
    measured = {}
    for frequency in (G_FREQUENCY, C_FREQUENCY):
        current = np.zeros((size, size), complex)
        for k, row in enumerate(PORTS):
            for j, column in enumerate(PORTS):
                key = (row, column, frequency)
                if key not in holds:
                    raise ModelError(f"no hold current for row {row}, column {column} at {frequency:g} Hz")
                current[k, j] = holds[key]
        voltage = np.eye(size) + current / (2j * np.pi * frequency * HOLD_F)
        measured[frequency] = -current @ np.linalg.inv(voltage)
    conductance = measured[G_FREQUENCY].real
    capacitance = measured[C_FREQUENCY].imag / (2 * np.pi * C_FREQUENCY)
    return Network(conductance, capacitance)


@dataclass(frozen=True)
class OperatingPoint:
    vout: float
    fb: float
    ref: float

    @property
    def offset_mv(self) -> float:
        """ldo_ea1's input offset as the loop holds it, systematic and finite-gain parts."""
        return 1e3 * (self.fb - self.ref)

    @property
    def beta(self) -> float:
        return self.fb / self.vout

    @property
    def divider_err_pct(self) -> float:
        return 100 * (self.beta / BETA_DRAWN - 1)

    @property
    def vout_model(self) -> float:
        """vout = (vref + offset) / beta."""
        return (VREF + 1e-3 * self.offset_mv) / self.beta
