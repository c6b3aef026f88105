"""The measured network: every branch of the regulator read on its ports at the operating point, kept as a check."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

SUPPLY = "vin"
NODES = ("ref", "fb", "nb", "v1", "shift", "mirror", "gate", "vout", "buffer", "zero", "sense")
PORTS = (SUPPLY,) + NODES

VREF = 0.8
BETA_DRAWN = 4 / 6  # four bottom segments of six

# Frequencies at which the port benches read conductance and capacitance
G_FREQUENCY = 1e3
C_FREQUENCY = 1e6

# Each ac hold is 1 F in series with its source
HOLD_F = 1.0


class ModelError(Exception):
    """The measured network cannot give a model."""


class Values(dict):
    """Branch admittances or node voltages by name, as attributes."""

    def __getattr__(self, name):
        try:
            return self[name]
        except KeyError:
            raise AttributeError(name) from None


def kcl(y: Values, v: Values) -> dict[str, complex]:
    """Current into each node from its branches. The node voltages make every one zero.

    Each branch is an admittance g + jwC. A transconductance that lowers its node's voltage
    carries a minus sign, so every branch reads positive.
    """
    return {
        # reference pin, its 10 kOhm and the pair's gates
        # The tail share reaches ref and fb only through the tail node and the pair's Cgs, so
        # share_ref and share_fb read as capacitance.
        "ref": y.ref_fb * v.fb - y.share_ref * v.sense - y.ref_self * v.ref,
        # feedback tap
        "fb": y.divider * v.vout + y.fb_supply * v.vin - y.share_fb * v.sense - y.fb_self * v.fb,
        # bias line
        "nb": y.bias_supply * v.vin + y.nb_gate * v.gate - y.nb_self * v.nb,
        # ldo_ea1 into v1, and Cm1
        # share_v1 is the common-mode leak of the tail share, and its sign follows the mirror's
        # balance (negative at slow).
        "v1": (y.gm1 * v.fb - y.gm1_ref * v.ref + y.ea1_supply * v.vin - y.ea1_tail * v.nb
               - y.share_v1 * v.sense + y.cm1 * v.vout + y.follower_gate * v.shift - y.v1_self * v.v1),
        # ldo_ea2 level shift
        "shift": y.shift_gm * v.v1 - y.shift_sink * v.nb + y.shift_supply * v.vin - y.shift_self * v.shift,
        # ldo_ea2 common source into the mirror diode
        "mirror": -y.cs_gm * v.shift + y.mirror_supply * v.vin - y.mirror_self * v.mirror,
        # ldo_ea2 mirror output at the pass gate, Cm2, Cf
        "gate": (-y.mirror_gm * v.mirror + y.gate_supply * v.vin - y.gate_sink * v.nb
                 + y.gate_vout * v.vout + y.cm2 * v.zero - y.gate_self * v.gate),
        # pass device, Cm1, divider and load at vout
        # pass_gm carries the gate-to-drain capacitance of the pass device and Cf as a negative C.
        "vout": (-y.pass_gm * v.gate + y.pass_source * v.vin + y.divider * v.fb + y.cm1 * v.v1
                 + y.buffer_gate * v.buffer - y.vout_self * v.vout),
        # output buffer, the follower that drives Rz
        "buffer": (y.buffer_gm * v.vout + y.buffer_supply * v.vin - y.buffer_sink * v.nb
                   + y.rz * v.zero - y.buffer_self * v.buffer),
        # between Rz and Cm2
        "zero": y.rz * v.buffer + y.cm2 * v.gate - y.zero_self * v.zero,
        # sense finger through its cascode into the sense diode
        # Coupling through the cascode shows up as negative C in the sense row's branches.
        "sense": (-y.sense_gm * v.gate + y.sense_supply * v.vin - y.sense_cascode * v.vout
                  - y.sense_self * v.sense),
    }


BRANCHES = (
    "ref_self", "ref_fb", "share_ref",
    "fb_self", "divider", "fb_supply", "share_fb",
    "nb_self", "bias_supply", "nb_gate",
    "v1_self", "gm1", "gm1_ref", "ea1_supply", "ea1_tail", "share_v1", "cm1", "follower_gate",
    "shift_self", "shift_gm", "shift_sink", "shift_supply",
    "mirror_self", "cs_gm", "mirror_supply",
    "gate_self", "mirror_gm", "gate_supply", "gate_sink", "gate_vout", "cm2",
    "vout_self", "pass_gm", "pass_source", "buffer_gate",
    "buffer_self", "buffer_gm", "buffer_supply", "buffer_sink", "rz",
    "zero_self",
    "sense_self", "sense_gm", "sense_supply", "sense_cascode",
)

# The supply branches, grouped by the device that carries vin
# The sense finger is one finger of the pass array and is kept in its path. Taken apart, the two
# read as large shares of opposite sign (70 and -64% at tt), since the sense current follows the
# pass device's Vsg and the loop moves the gate for both.
SUPPLY_PATHS = {
    "pass": ("pass_source", "sense_supply"),
    "ea2": ("mirror_supply", "gate_supply"),
    "ea1_load": ("ea1_supply",),
    "nb": ("bias_supply",),
    "other": ("fb_supply", "shift_supply", "buffer_supply"),
}

# Branches for the report: label, branch, part (g, c or r), scale to the unit
REPORT = (
    ("gm1_us", "gm1", "g", 1e6),
    ("ea1_out_us", "v1_self", "g", 1e6),
    ("ea1_supply_us", "ea1_supply", "g", 1e6),
    ("cm1_pf", "cm1", "c", 1e12),
    ("shift_gm_us", "shift_gm", "g", 1e6),
    ("cs_gm_us", "cs_gm", "g", 1e6),
    ("mirror_gm_us", "mirror_gm", "g", 1e6),
    ("ea2_supply_us", "gate_supply", "g", 1e6),
    ("gate_out_us", "gate_self", "g", 1e6),
    ("pass_gm_ms", "pass_gm", "g", 1e3),
    ("pass_cgs_pf", "gate_supply", "c", 1e12),
    ("gate_vout_pf", "gate_vout", "c", 1e12),
    ("buffer_gm_us", "buffer_gm", "g", 1e6),
    ("rz_kohm", "rz", "r", 1e-3),
    ("cm2_pf", "cm2", "c", 1e12),
    ("vout_pf", "vout_self", "c", 1e12),
    ("sense_gm_us", "sense_gm", "g", 1e6),
    ("sense_cascode_us", "sense_cascode", "g", 1e6),
    ("sense_diode_us", "sense_self", "g", 1e6),
    ("sense_pf", "sense_self", "c", 1e12),
    ("share_v1_us", "share_v1", "g", 1e6),
    ("share_fb_ff", "share_fb", "c", 1e15),
)


def _probe(branch: str, node: str) -> dict[str, complex]:
    y = Values({name: 1.0 if name == branch else 0.0 for name in BRANCHES})
    v = Values({port: 1.0 if port == node else 0.0 for port in PORTS})
    return kcl(y, v)


def branch_places() -> dict[str, list[tuple[str, str, float]]]:
    """Where each branch stands in the equations: (row, column, sign)."""
    places: dict[str, list[tuple[str, str, float]]] = {name: [] for name in BRANCHES}
    for name in BRANCHES:
        for column in PORTS:
            for row, current in _probe(name, column).items():
                if current != 0:
                    places[name].append((row, column, float(np.real(current))))
    return places


@dataclass(frozen=True)
class Network:
    """Nodal equations (G + jwC) v = i over PORTS, with vin as the driven port.

    conductance[k, j] and capacitance[k, j] give the current that leaves node k into the
    network for one volt on node j.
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

    def vout_per_vin(self, frequency: float) -> complex:
        column = self.admittance(frequency)[1:, 0]
        return self.solve(frequency, -column)[NODES.index("vout")]

    def psrr_db(self, frequency: float) -> float:
        return float(-20 * np.log10(abs(self.vout_per_vin(frequency))))

    def output_noise_uvrms(self, frequencies: np.ndarray, densities: dict[str, np.ndarray]) -> float:
        """Output noise over the band, from uncorrelated noise currents into the nodes (A/rtHz)."""
        out = NODES.index("vout")
        spectrum = np.zeros(len(frequencies))
        for point, frequency in enumerate(frequencies):
            transfer = np.linalg.inv(self.node_admittance(frequency))[out]
            for node, density in densities.items():
                spectrum[point] += abs(transfer[NODES.index(node)]) ** 2 * density[point] ** 2
        return float(1e6 * np.sqrt(np.trapezoid(spectrum, frequencies)))


def network_from_holds(holds: dict[tuple[str, str, float], complex]) -> Network:
    """The whole measured network from the port benches' hold currents.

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
class Regulator:
    """The model: every branch of kcl() as a conductance and a capacitance."""

    conductance: dict[str, float]
    capacitance: dict[str, float]

    @classmethod
    def from_network(cls, measured: Network) -> Regulator:
        """Each branch read where the equations place it, averaged where it stands twice."""
        conductance, capacitance = {}, {}
        for name, places in branch_places().items():
            readings_g, readings_c = [], []
            for row, column, sign in places:
                k, j = PORTS.index(row), PORTS.index(column)
                readings_g.append(-measured.conductance[k, j] / sign)
                readings_c.append(-measured.capacitance[k, j] / sign)
            conductance[name] = float(np.mean(readings_g))
            capacitance[name] = float(np.mean(readings_c))
        return cls(conductance, capacitance)

    def network(self, supply: tuple[str, ...] | None = None) -> Network:
        """The nodal matrices that kcl() gives, with only the named supply branches when given."""
        left_out = set()
        if supply is not None:
            left_out = {name for names in SUPPLY_PATHS.values() for name in names} - set(supply)
        size = len(PORTS)
        matrices = []
        for part in (self.conductance, self.capacitance):
            y = Values({name: 0.0 if name in left_out else part[name] for name in BRANCHES})
            matrix = np.zeros((size, size))
            for j, column in enumerate(PORTS):
                v = Values({port: 1.0 if port == column else 0.0 for port in PORTS})
                for row, current in kcl(y, v).items():
                    matrix[PORTS.index(row), j] = -current
            matrices.append(matrix)
        return Network(*matrices)

    def psrr_db(self, frequency: float) -> float:
        return self.network().psrr_db(frequency)

    def psrr_without_db(self, frequency: float, path: str) -> float:
        """PSRR with one supply path left out, as a model without it would read."""
        kept = tuple(name for other, names in SUPPLY_PATHS.items() if other != path for name in names)
        return self.network(kept).psrr_db(frequency)

    def path_shares(self, frequency: float) -> dict[str, tuple[float, float]]:
        """Each supply path's PSRR alone (dB) and its share of the output (%).

        The share is the path's output projected on the total, so the shares add to 100 and a
        path that cancels another's reads negative.
        """
        total = self.network().vout_per_vin(frequency)
        shares = {}
        for path, names in SUPPLY_PATHS.items():
            part = self.network(names).vout_per_vin(frequency)
            alone_db = float(-20 * np.log10(abs(part))) if part != 0 else float("inf")
            share_pct = float(100 * (part * np.conj(total)).real / abs(total) ** 2)
            shares[path] = (alone_db, share_pct)
        return shares

    def output_noise_uvrms(self, frequencies: np.ndarray, densities: dict[str, np.ndarray]) -> float:
        return self.network().output_noise_uvrms(frequencies, densities)

    def report(self, label: str) -> float:
        for name, branch, part, scale in REPORT:
            if name == label:
                if part == "g":
                    return scale * self.conductance[branch]
                if part == "c":
                    return scale * self.capacitance[branch]
                if self.conductance[branch] == 0:
                    raise ModelError(f"branch {branch} has no conductance")
                return scale / self.conductance[branch]
        raise KeyError(label)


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
