"""The regulator's three-stage model, with every parameter from the block benches."""

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np
from numpy.polynomial import Polynomial

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
REF_OHM = 10e3

NODES = ("v1", "gate", "vout", "buffer", "zero", "fb", "sense", "ref")
PATHS = ("pass", "ea1_load", "ea2", "comp", "nb", "sense", "other")

# Frequency grid for the margins, 40 points a decade as the loop bench
MARGIN_HZ = np.logspace(0, 9, 9 * 40 + 1)


class ModelError(Exception):
    """The block figures cannot give a model."""


@dataclass(frozen=True)
class Admittance:
    """g + sC, from a block bench's reads at a low and a high frequency."""

    g: float
    c: float

    def at(self, s):
        return self.g + s * self.c


@dataclass(frozen=True)
class Stages:
    """The three stages and what sits around them, in SI units.

    ldo_ea1 gives gm1 into v1, half of it through the mirror, and ldo_ea2 gives gm2 into the gate
    through its level shift and 1:3 mirror. Each carries one zero and one pole, with time
    constants tau_z and tau_p, fitted to its reading at FIT_HZ (a negative tau_z is a zero in the
    right half-plane). The pair's tail couples fb to ref, which the reference's 10 kOhm leaves
    free to move, and the tail share couples the sense node to v1 and ref. The pass device gives gmp into vout, and its sense finger moves the sense node.
    Couplings are admittances as the block benches read them: the current into the block at the
    first node per volt on the second.
    """

    gm1: float
    tau1z: float
    tau1p: float
    g1: float
    c1: float
    v1_ref: Admittance
    ref_fb: Admittance
    ref_self: Admittance
    v1_sense: Admittance
    ref_sense: Admittance
    gm2: float
    tau2z: float
    tau2p: float
    g2: float
    c2: float
    gmp: float
    cgd: float
    gl: float
    cl: float
    sense_gate: Admittance
    sense_vout: Admittance
    sense_self: Admittance
    cm1: float
    cf: float
    cm2: float
    rz: float
    gmb: float
    gob: float
    gtop: float
    gfb: float
    cs: float
    cfb: float

    # follower gain and the resistance in series with Cm2
    @property
    def ab(self) -> float:
        return self.gmb / self.gob

    @property
    def rt(self) -> float:
        return self.rz + 1 / self.gob

    @property
    def beta0(self) -> float:
        return self.gtop / self.gfb


# Every function of s below takes a complex frequency or numpy's Polynomial in s, so the same
# lines give the response and the polynomials whose roots are the poles and zeros.

def gm1_num(p: Stages, s):
    return p.gm1 * (1 + s * p.tau1z)


def gm1_den(p: Stages, s):
    return 1 + s * p.tau1p


def beta_num(p: Stages, s):
    return p.gtop + s * p.cs


def beta_den(p: Stages, s):
    return p.gfb + s * p.cfb


def comp_den(p: Stages, s):
    """Cm2 in series with Rz and the follower's output: Yc(s) = s Cm2 / comp_den(s)."""
    return 1 + s * p.cm2 * p.rt


def gm2_num(p: Stages, s):
    return p.gm2 * (1 + s * p.tau2z)


def gm2_den(p: Stages, s):
    return 1 + s * p.tau2p


def v1_den(p: Stages, s):
    """The v1 row's denominator: gm1's pole, the ref node and the sense node."""
    return gm1_den(p, s) * p.ref_self.at(s) * p.sense_self.at(s)


def fb_gain(p: Stages, s):
    """ldo_ea1's current into v1 per volt on fb, times v1_den: gm1(s), less what ref gives back.

    ref = -(ref_fb fb + ref_sense sense) / ref_self, and v1 takes -v1_ref ref.
    """
    return ((gm1_num(p, s) * p.ref_self.at(s) + p.v1_ref.at(s) * p.ref_fb.at(s) * gm1_den(p, s))
            * p.sense_self.at(s))


def sense_gain(p: Stages, s):
    """Current into v1 per volt on sense, times ref_self: the tail share directly and through ref."""
    return -p.v1_sense.at(s) * p.ref_self.at(s) + p.v1_ref.at(s) * p.ref_sense.at(s)


def matrix(p: Stages, s):
    """Nodal equations of v1, gate and vout, each row cleared of its denominators.

    v1:   (g1 + s(C1 + Cm1)) v1 - Ks(s) sense - s Cm1 vout                         = Gfb(s) fb
    gate: -gm2(s) v1 + (g2 + s(C2 + Cgd + Cf) + Yc) vg - (s(Cgd + Cf) + Ab Yc) vout = 0
    vout: -s Cm1 v1 + (gmp - s(Cgd + Cf)) vg + (gL + s(CL + Cgd + Cf + Cm1)) vout  = 0

    with sense = -(sense_gate vg + sense_vout vout) / sense_self. The v1 row is multiplied by
    v1_den(s), the gate row by comp_den(s) gm2_den(s).
    """
    cgf = p.cgd + p.cf
    dc, d2 = comp_den(p, s), gm2_den(p, s)
    share = sense_gain(p, s) * gm1_den(p, s)
    return (
        (
            (p.g1 + s * (p.c1 + p.cm1)) * v1_den(p, s),
            share * p.sense_gate.at(s),
            -s * p.cm1 * v1_den(p, s) + share * p.sense_vout.at(s),
        ),
        (-gm2_num(p, s) * dc, ((p.g2 + s * (p.c2 + cgf)) * dc + s * p.cm2) * d2, -(s * cgf * dc + p.ab * s * p.cm2) * d2),
        (-s * p.cm1, p.gmp - s * cgf, p.gl + s * (p.cl + cgf + p.cm1)),
    )


def determinant(a):
    return (a[0][0] * (a[1][1] * a[2][2] - a[1][2] * a[2][1])
            - a[0][1] * (a[1][0] * a[2][2] - a[1][2] * a[2][0])
            + a[0][2] * (a[1][0] * a[2][1] - a[1][1] * a[2][0]))


def loop_gain_parts(p: Stages, s):
    """T(s) = -beta(s) Gfb(s) (a21 a32 - a22 a31) / det, as numerator and denominator."""
    a = matrix(p, s)
    forward = a[1][0] * a[2][1] - a[1][1] * a[2][0]
    numerator = -beta_num(p, s) * fb_gain(p, s) * forward
    denominator = beta_den(p, s) * determinant(a)
    return numerator, denominator


def loop_gain(p: Stages, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    numerator, denominator = loop_gain_parts(p, s)
    return numerator / denominator


def poles_zeros(p: Stages) -> tuple[np.ndarray, np.ndarray]:
    """Poles and zeros of T(s) in Hz, as complex numbers, lowest first.

    Roots common to both (the gate row's factors where they cancel) are left in both lists.
    """
    s = Polynomial([0.0, 1.0])
    numerator, denominator = loop_gain_parts(p, s)
    poles = denominator.roots() / (2 * np.pi)
    zeros = numerator.roots() / (2 * np.pi)
    return poles[np.argsort(np.abs(poles))], zeros[np.argsort(np.abs(zeros))]


@dataclass(frozen=True)
class Margins:
    pm_deg: float
    gm_db: float | None
    ugf_hz: float
    dc_gain_db: float


def margins(p: Stages, frequencies: np.ndarray = MARGIN_HZ) -> Margins:
    """Phase margin at the last unity crossing, and the gain margin above it, as the loop bench."""
    gain = loop_gain(p, frequencies)
    gain_db = 20 * np.log10(np.abs(gain))
    phase_deg = np.degrees(np.unwrap(np.angle(gain)))
    # the loop bench's phase starts near 0 deg for a loop gain near +|T|
    phase_deg -= 360 * np.round(phase_deg[0] / 360)
    above = gain_db > 0
    crossings = np.flatnonzero(above[:-1] & ~above[1:])
    if len(crossings) == 0:
        raise ModelError("the model's loop gain never falls through 0 dB")
    k = crossings[-1]
    x0, x1 = np.log10(frequencies[k]), np.log10(frequencies[k + 1])
    t = gain_db[k] / (gain_db[k] - gain_db[k + 1])
    ugf = 10 ** (x0 + t * (x1 - x0))
    phase = phase_deg[k] + t * (phase_deg[k + 1] - phase_deg[k])
    beyond = (phase_deg <= -180) & (frequencies > ugf)
    gm_db = float(np.min(-gain_db[beyond])) if beyond.any() else None
    return Margins(180 + phase, gm_db, ugf, float(gain_db[0]))


@dataclass(frozen=True)
class Supply:
    """Where vin reaches the model's nodes, as the current into each node per volt.

    direct[path][node] is vin's own way in. nb follows vin through the bias block,
    nb = bias_vin / nb_self, and reaches each node through nb_into[node].
    """

    direct: dict[str, dict[str, Admittance]]
    bias_vin: Admittance
    nb_self: Admittance
    nb_into: dict[str, Admittance]

    def injections(self, s) -> dict[str, dict[str, complex]]:
        paths = {path: {node: value.at(s) for node, value in nodes.items()}
                 for path, nodes in self.direct.items()}
        nb = self.bias_vin.at(s) / self.nb_self.at(s)
        paths["nb"] = {node: value.at(s) * nb for node, value in self.nb_into.items()}
        return paths


def vout_for(p: Stages, s, into: dict[str, complex]):
    """The closed loop's output for currents injected into the nodes, by Cramer's rule.

    A current into the follower's output reaches the gate through Yc as if the follower's
    source moved by that current over gob; one between Rz and Cm2 splits between Rt and Cm2.
    One into fb, sense or ref moves that node by the current over its own admittance, and
    reaches v1 as those nodes do. With the loop closed, fb = beta(s) vout enters the v1 row.
    """
    yc = s * p.cm2 / comp_den(p, s)
    beta = beta_num(p, s) / beta_den(p, s)
    right = [
        (into.get("v1", 0) * v1_den(p, s)
         + fb_gain(p, s) * into.get("fb", 0) / beta_den(p, s)
         + sense_gain(p, s) * gm1_den(p, s) * into.get("sense", 0)
         - p.v1_ref.at(s) * gm1_den(p, s) * p.sense_self.at(s) * into.get("ref", 0)),
        (into.get("gate", 0) + yc * into.get("buffer", 0) / p.gob + yc * p.rt * into.get("zero", 0))
        * comp_den(p, s) * gm2_den(p, s),
        into.get("vout", 0),
    ]
    a = [list(row) for row in matrix(p, s)]
    a[0][2] = a[0][2] - fb_gain(p, s) * beta
    replaced = [row[:2] + [value] for row, value in zip(a, right)]
    return determinant(replaced) / determinant(a)


def vout_per_vin(p: Stages, supply: Supply, frequency, paths=PATHS):
    s = 2j * np.pi * frequency
    injections = supply.injections(s)
    total = {node: 0j for node in NODES}
    for path in paths:
        for node, current in injections.get(path, {}).items():
            total[node] += current
    return vout_for(p, s, total)


def psrr_db(p: Stages, supply: Supply, frequency) -> float:
    return float(-20 * np.log10(abs(vout_per_vin(p, supply, frequency))))


def path_shares(p: Stages, supply: Supply, frequency) -> dict[str, tuple[float, float]]:
    """Each path's PSRR alone (dB) and its share of the output (%), the shares adding to 100."""
    total = vout_per_vin(p, supply, frequency)
    shares = {}
    for path in PATHS:
        part = vout_per_vin(p, supply, frequency, (path,))
        alone = float(-20 * np.log10(abs(part))) if part != 0 else float("inf")
        shares[path] = (alone, float(100 * (part * np.conj(total)).real / abs(total) ** 2))
    return shares


@dataclass(frozen=True)
class NoiseSource:
    """A block's noise current density (A/rtHz) into a node.

    A current into nb reaches the nodes as nb's voltage times spread[node], the current into
    each node per volt on nb.
    """

    block: str
    node: str
    density: np.ndarray
    spread: dict[str, Admittance] = field(default_factory=dict)
    spread_self: Admittance | None = None


def ref_noise(temp_c: float, hz: np.ndarray) -> NoiseSource:
    """The bench's 10 kOhm at ref, as its noise current into the ref node."""
    amps = np.sqrt(4 * BOLTZMANN * (temp_c + KELVIN) / REF_OHM) * np.ones(len(hz))
    return NoiseSource("ref", "ref", amps)


def noise_spectra(p: Stages, hz: np.ndarray, sources: list[NoiseSource]) -> dict[str, np.ndarray]:
    """Output noise power density (V^2/Hz) by block."""
    spectra: dict[str, np.ndarray] = {}
    for source in sources:
        power = np.zeros(len(hz))
        for k, frequency in enumerate(hz):
            s = 2j * np.pi * frequency
            if source.spread:
                node_v = 1 / source.spread_self.at(s)
                into = {node: value.at(s) * node_v for node, value in source.spread.items()}
            else:
                into = {source.node: 1.0}
            power[k] = abs(vout_for(p, s, into)) ** 2 * source.density[k] ** 2
        spectra[source.block] = spectra.get(source.block, 0) + power
    return spectra


def integrated_uvrms(hz: np.ndarray, power: np.ndarray) -> float:
    return float(1e6 * np.sqrt(np.trapezoid(power, hz)))


# Reading the block benches

G_HZ = 1e3
C_HZ = 1e6
FIT_HZ = 1e7


class Blocks:
    """The block benches' admittances, y(port, column, frequency) for ports named block_port.

    Each is the current into the block at port per volt on column, the other ports held.
    """

    def __init__(self, table: dict[tuple[str, str, float], complex]):
        self.table = table

    def __call__(self, row: str, column: str, frequency: float) -> complex:
        try:
            return self.table[(row, column, frequency)]
        except KeyError:
            raise ModelError(f"no admittance of {row} to {column} at {frequency:g} Hz") from None

    def g(self, row: str, column: str) -> float:
        return self(row, column, G_HZ).real

    def c(self, row: str, column: str) -> float:
        return self(row, column, C_HZ).imag / (2 * np.pi * C_HZ)

    def into(self, row: str, column: str) -> Admittance:
        """Current into the node per volt on column, minus the block's own reading."""
        return Admittance(-self.g(row, column), -self.c(row, column))

    def admittance(self, row: str, column: str) -> Admittance:
        return Admittance(self.g(row, column), self.c(row, column))

    def self_sum(self, *ports: str) -> Admittance:
        return Admittance(sum(self.g(port, port) for port in ports), sum(self.c(port, port) for port in ports))

    def zero_pole(self, row: str, column: str) -> tuple[float, float, float]:
        """A transconductance g0 (1 + s tz) / (1 + s tp) through its readings at G_HZ and FIT_HZ."""
        g0 = -self(row, column, G_HZ).real
        if g0 == 0:
            raise ModelError(f"no transconductance from {column} to {row}")
        ratio = -self(row, column, FIT_HZ) / g0
        if ratio.imag == 0:
            return g0, 0.0, 0.0
        q = (ratio - 1) / (2j * np.pi * FIT_HZ)
        tp = -q.imag / ratio.imag
        return g0, q.real + ratio.real * tp, tp


def stages_from(b: Blocks) -> Stages:
    """The named parameters, each read where its block bench puts it.

    Capacitances named as branches (Cm1, Cf, Cm2, Cgd) are taken out of the node totals they
    sit in, so each counts once. The reference's 10 kOhm is the bench's, not a block's.
    """
    cm1 = -b.c("comp_v1", "comp_vout")
    cf = -b.c("comp_gate", "comp_vout")
    cm2 = -b.c("comp_gate", "comp_zero")
    cgd = -b.c("pass_gate", "pass_vout")
    rz = -1 / b.g("comp_buffer", "comp_zero")
    v1 = b.self_sum("ea1_v1", "ea2_v1", "comp_v1")
    gate = b.self_sum("ea2_gate", "comp_gate", "pass_gate")
    vout = b.self_sum("comp_vout", "pass_vout")
    fb = b.self_sum("ea1_fb", "pass_fbtap")
    ref = b.self_sum("ea1_ref", "bias_ref")
    gm1, tau1z, tau1p = b.zero_pole("ea1_v1", "ea1_fb")
    gm2, tau2z, tau2p = b.zero_pole("ea2_gate", "ea2_v1")
    return Stages(
        gm1=gm1,
        tau1z=tau1z,
        tau1p=tau1p,
        g1=v1.g,
        c1=v1.c - cm1,
        v1_ref=b.admittance("ea1_v1", "ea1_ref"),
        ref_fb=b.admittance("ea1_ref", "ea1_fb"),
        ref_self=Admittance(ref.g + 1 / REF_OHM, ref.c),
        v1_sense=b.admittance("ea1_v1", "ea1_sense"),
        ref_sense=b.admittance("ea1_ref", "ea1_sense"),
        gm2=gm2,
        tau2z=tau2z,
        tau2p=tau2p,
        g2=gate.g,
        c2=gate.c - cf - cm2 - cgd,
        gmp=b.g("pass_vout", "pass_gate"),
        cgd=cgd,
        gl=vout.g,
        cl=vout.c - cm1 - cf - cgd,
        sense_gate=b.admittance("pass_sense", "pass_gate"),
        sense_vout=b.admittance("pass_sense", "pass_vout"),
        sense_self=b.self_sum("ea1_sense", "pass_sense"),
        cm1=cm1,
        cf=cf,
        cm2=cm2,
        rz=rz,
        gmb=-b.g("comp_buffer", "comp_vout"),
        gob=b.g("comp_buffer", "comp_buffer") - 1 / rz,
        gtop=-b.g("pass_fbtap", "pass_vout"),
        gfb=fb.g,
        cs=-b.c("pass_fbtap", "pass_vout"),
        cfb=fb.c,
    )


def into_sum(b: Blocks, pairs: list[tuple[str, str]]) -> Admittance:
    parts = [b.into(row, column) for row, column in pairs]
    return Admittance(sum(part.g for part in parts), sum(part.c for part in parts))


def supply_from(b: Blocks) -> Supply:
    """Where vin and nb enter, from the same benches, grouped by the device that carries vin."""
    direct = {
        "pass": {"vout": b.into("pass_vout", "pass_vin"), "gate": b.into("pass_gate", "pass_vin")},
        "sense": {"sense": b.into("pass_sense", "pass_vin")},
        "ea1_load": {"v1": b.into("ea1_v1", "ea1_vin")},
        "ea2": {"gate": b.into("ea2_gate", "ea2_vin"), "v1": b.into("ea2_v1", "ea2_vin")},
        "comp": {"buffer": b.into("comp_buffer", "comp_vin"), "gate": b.into("comp_gate", "comp_vin"),
                 "vout": b.into("comp_vout", "comp_vin"), "v1": b.into("comp_v1", "comp_vin")},
        "other": {"fb": into_sum(b, [("ea1_fb", "ea1_vin"), ("pass_fbtap", "pass_vin")]),
                  "ref": into_sum(b, [("ea1_ref", "ea1_vin"), ("bias_ref", "bias_vin")])},
    }
    nb_into = {
        "v1": into_sum(b, [("ea1_v1", "ea1_nb"), ("ea2_v1", "ea2_nb"), ("comp_v1", "comp_nb")]),
        "gate": into_sum(b, [("ea2_gate", "ea2_nb"), ("comp_gate", "comp_nb"), ("pass_gate", "pass_nb")]),
        "vout": into_sum(b, [("comp_vout", "comp_nb"), ("pass_vout", "pass_nb")]),
        "buffer": b.into("comp_buffer", "comp_nb"),
        "fb": into_sum(b, [("ea1_fb", "ea1_nb"), ("pass_fbtap", "pass_nb")]),
        "sense": into_sum(b, [("ea1_sense", "ea1_nb"), ("pass_sense", "pass_nb")]),
        "ref": into_sum(b, [("ea1_ref", "ea1_nb"), ("bias_ref", "bias_nb")]),
    }
    return Supply(
        direct=direct,
        bias_vin=b.into("bias_nb", "bias_vin"),
        nb_self=b.self_sum("ea1_nb", "ea2_nb", "comp_nb", "pass_nb", "bias_nb"),
        nb_into=nb_into,
    )
