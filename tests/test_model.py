from dataclasses import replace

import numpy as np
import pytest

from nowcap import model
from nowcap.model import Admittance, Stages

ZERO = Admittance(0.0, 0.0)
ONE = Admittance(1.0, 0.0)


def plain(**changes) -> Stages:
    """Three stages with round numbers, no sense or ref coupling and no compensation."""
    values = dict(
        gm1=1e-4, tau1z=0.0, tau1p=0.0, g1=1e-6, c1=1e-12,
        v1_ref=ZERO, ref_fb=ZERO, ref_self=ONE, v1_sense=ZERO, ref_sense=ZERO,
        gm2=1e-4, tau2z=0.0, tau2p=0.0, g2=1e-6, c2=1e-12,
        gmp=1e-2, cgd=0.0, gl=1e-3, cl=1e-10,
        sense_gate=ZERO, sense_vout=ZERO, sense_self=ONE,
        cm1=0.0, cf=0.0, cm2=0.0, rz=1e3, gmb=1e-4, gob=1e-4,
        gtop=2e-6, gfb=3e-6, cs=0.0, cfb=0.0,
    )
    values.update(changes)
    return Stages(**values)


def miller(**changes) -> Stages:
    """The regulator's own order of values, with Cm1 and the inner branch."""
    values = dict(gm1=1.6e-4, tau1z=-3.8e-9, tau1p=9.5e-10, g1=8e-7, c1=2e-13, gm2=2.7e-4, tau2z=-3.3e-10,
                  tau2p=1.9e-9, g2=3e-6, c2=4.5e-12,
                  gmp=6e-2, cgd=1e-13, gl=1.2e-3, cl=1.05e-10, cm1=6e-12, cf=2e-12, cm2=6.5e-12,
                  rz=2.9e3, gmb=4.5e-4, gob=5.4e-4, gtop=1.2e-5, gfb=1.8e-5, cs=3.5e-12, cfb=5.6e-12)
    values.update(changes)
    return plain(**values)


def test_dc_loop_gain_is_the_product_of_the_stage_gains():
    p = plain()
    expected = (1e-4 / 1e-6) * (1e-4 / 1e-6) * (1e-2 / 1e-3) * (2 / 3)
    assert abs(model.loop_gain(p, 1e-6)) == pytest.approx(expected, rel=1e-6)
    assert model.loop_gain(p, 1e-6).real > 0


def test_polynomials_give_the_same_loop_gain():
    p = miller(v1_ref=Admittance(1.6e-4, -7e-13), ref_fb=Admittance(0, 8e-13), ref_self=Admittance(1e-4, 1.2e-12),
               v1_sense=Admittance(4.8e-7, 1.6e-13), ref_sense=Admittance(0, 7.7e-13),
               sense_gate=Admittance(3.9e-4, -6e-14), sense_vout=Admittance(1e-5, 0), sense_self=Admittance(1e-3, 1.4e-12))
    s = np.polynomial.Polynomial([0.0, 1.0])
    numerator, denominator = model.loop_gain_parts(p, s)
    for frequency in (1e2, 1e5, 3e6, 1e8):
        x = 2j * np.pi * frequency
        assert numerator(x) / denominator(x) == pytest.approx(model.loop_gain(p, frequency), rel=1e-6)


def test_one_dominant_pole_gives_ninety_degrees():
    # every stage but ldo_ea1 is fast, so the loop is gm1 beta / (s C1) near its crossing
    p = plain(c2=1e-18, cl=1e-18, gm2=1e-3, g2=1e-3, gmp=1e-3, gl=1e-3, c1=1e-12)
    margins = model.margins(p)
    pole = 1e-6 / (2 * np.pi * 1e-12)
    assert margins.pm_deg == pytest.approx(180 - np.degrees(np.arctan(margins.ugf_hz / pole)), abs=0.1)
    assert margins.ugf_hz == pytest.approx(1e-4 * (2 / 3) / (2 * np.pi * 1e-12), rel=0.02)
    assert margins.gm_db is None


def test_a_smaller_speedup_capacitor_costs_phase():
    assert model.margins(miller(cs=3.5e-14)).pm_deg < model.margins(miller()).pm_deg - 10


def test_poles_and_zeros_hold_the_stage_poles():
    poles, _ = model.poles_zeros(plain())
    expected = sorted([1e-6 / 1e-12, 1e-6 / 1e-12, 1e-3 / 1e-10])
    assert sorted(np.abs(poles) * 2 * np.pi) == pytest.approx(expected, rel=1e-6)


def test_cramer_agrees_with_a_solver():
    p = miller()
    s = 2j * np.pi * 2e5
    into = {"v1": 1e-6, "gate": 2e-6, "vout": -3e-6}
    a = np.array(model.matrix(p, s), dtype=complex)
    beta = model.beta_num(p, s) / model.beta_den(p, s)
    a[0, 2] -= model.fb_gain(p, s) * beta
    right = np.array([into["v1"] * model.v1_den(p, s),
                      into["gate"] * model.comp_den(p, s) * model.gm2_den(p, s), into["vout"]])
    assert model.vout_for(p, s, into) == pytest.approx(np.linalg.solve(a, right)[2], rel=1e-9)


def supply_only(path_nodes: dict[str, dict[str, Admittance]]) -> model.Supply:
    return model.Supply(direct=path_nodes, bias_vin=ZERO, nb_self=ONE, nb_into={})


def test_psrr_at_dc_is_the_supply_path_over_the_loop():
    p = plain()
    supply = supply_only({"pass": {"vout": Admittance(1e-2, 0.0)}})
    loop = abs(model.loop_gain(p, 1e-3))
    expected = 20 * np.log10(1e-3 * (1 + loop) / 1e-2)
    assert model.psrr_db(p, supply, 1e-3) == pytest.approx(expected, abs=1e-3)


def test_shares_add_up_and_a_cancelling_path_reads_negative():
    p = miller()
    supply = supply_only({"pass": {"vout": Admittance(1e-2, 0.0)}, "ea1_load": {"v1": Admittance(-2e-7, 0.0)}})
    shares = model.path_shares(p, supply, 1e5)
    assert sum(share for _, share in shares.values()) == pytest.approx(100.0)
    assert shares["ea1_load"][1] * shares["pass"][1] < 0
    assert shares["nb"] == (float("inf"), 0.0)


def test_bias_path_goes_through_nb():
    p = miller()
    direct = supply_only({"pass": {"vout": Admittance(1e-5, 0.0)}})
    through_nb = model.Supply(direct={}, bias_vin=Admittance(2e-6, 0.0), nb_self=Admittance(2e-6, 0.0),
                              nb_into={"vout": Admittance(1e-5, 0.0)})
    assert model.psrr_db(p, through_nb, 1e5) == pytest.approx(model.psrr_db(p, direct, 1e5), abs=1e-9)


def test_white_noise_at_vout_integrates_to_a_known_answer():
    # far above the loop's bandwidth the output sees the load alone
    p = plain(gm1=1e-12)
    hz = np.linspace(10, 1e5, 2001)
    source = model.NoiseSource("pass", "vout", np.full(len(hz), 1e-9))
    power = model.noise_spectra(p, hz, [source])["pass"]
    expected = np.trapezoid((1e-9 / np.abs(1e-3 + 2j * np.pi * hz * 1e-10)) ** 2, hz)
    assert model.integrated_uvrms(hz, power) == pytest.approx(1e6 * np.sqrt(expected), rel=1e-3)


def test_ref_noise_is_the_resistor_thermal_current():
    source = model.ref_noise(27.0, np.array([10.0, 100.0]))
    assert source.density == pytest.approx(np.sqrt(4 * 1.380649e-23 * 300.15 / 1e4))
    assert source.node == "ref"


def table_for(p: Stages) -> dict:
    """Block bench readings that a circuit with these stages would print, the rest zero."""
    w = {f: 2 * np.pi * f for f in (model.G_HZ, model.C_HZ, model.FIT_HZ)}
    entries = {
        ("ea1_v1", "ea1_fb"): (-p.gm1, 0.0), ("ea1_v1", "ea1_v1"): (p.g1, p.c1),
        ("comp_v1", "comp_vout"): (0.0, -p.cm1), ("comp_v1", "comp_v1"): (0.0, p.cm1),
        ("comp_gate", "comp_vout"): (0.0, -p.cf), ("comp_gate", "comp_zero"): (0.0, -p.cm2),
        ("comp_gate", "comp_gate"): (0.0, p.cf + p.cm2), ("comp_vout", "comp_vout"): (0.0, p.cm1 + p.cf),
        ("comp_buffer", "comp_zero"): (-1 / p.rz, 0.0), ("comp_buffer", "comp_vout"): (-p.gmb, 0.0),
        ("comp_buffer", "comp_buffer"): (p.gob + 1 / p.rz, 0.0),
        ("ea2_gate", "ea2_v1"): (-p.gm2, 0.0), ("ea2_gate", "ea2_gate"): (p.g2, p.c2),
        ("pass_gate", "pass_vout"): (0.0, -p.cgd), ("pass_gate", "pass_gate"): (0.0, p.cgd),
        ("pass_vout", "pass_gate"): (p.gmp, -p.cgd), ("pass_vout", "pass_vout"): (p.gl, p.cl + p.cgd),
        ("pass_fbtap", "pass_vout"): (-p.gtop, -p.cs), ("pass_fbtap", "pass_fbtap"): (p.gfb, p.cfb),
        ("pass_sense", "pass_sense"): (1e-3, 0.0), ("bias_nb", "bias_nb"): (1e-5, 0.0),
        ("pass_vout", "pass_vin"): (-p.gmp, 0.0), ("ea1_v1", "ea1_vin"): (-2e-7, 0.0),
    }
    table = {}
    for (row, column), (g, c) in entries.items():
        table[(row, column, model.G_HZ)] = complex(g, w[model.G_HZ] * c)
        table[(row, column, model.C_HZ)] = complex(g, w[model.C_HZ] * c)
        table[(row, column, model.FIT_HZ)] = complex(g, w[model.FIT_HZ] * c)
    return table


class Readings(model.Blocks):
    """Blocks whose unlisted entries read zero, as ports of a block that do not touch."""

    def __call__(self, row, column, frequency):
        return self.table.get((row, column, frequency), 0j)


def test_stages_read_back_from_the_benches():
    p = miller(tau1z=0.0, tau1p=0.0, tau2z=0.0, tau2p=0.0)
    read = model.stages_from(Readings(table_for(p)))
    for name in ("gm1", "g1", "c1", "gm2", "g2", "c2", "gmp", "cgd", "gl", "cl", "cm1", "cf", "cm2", "rz",
                 "gmb", "gob", "gtop", "gfb", "cs", "cfb"):
        assert getattr(read, name) == pytest.approx(getattr(p, name), rel=1e-9, abs=1e-24), name
    assert read.ref_self == Admittance(1e-4, 0.0)


def test_a_zero_and_a_pole_read_back_from_two_frequencies():
    g0, tz, tp = 1e-4, -4e-9, 1e-9
    table = {}
    for frequency in (model.G_HZ, model.FIT_HZ):
        s = 2j * np.pi * frequency
        table[("a", "b", frequency)] = -g0 * (1 + s * tz) / (1 + s * tp)
    assert model.Blocks(table).zero_pole("a", "b") == pytest.approx((g0, tz, tp), rel=1e-6)


def test_a_plain_transconductance_has_neither():
    table = {("a", "b", model.G_HZ): -1e-4 + 0j, ("a", "b", model.FIT_HZ): -1e-4 + 0j}
    assert model.Blocks(table).zero_pole("a", "b") == (1e-4, 0.0, 0.0)


def test_a_missing_reading_fails():
    with pytest.raises(model.ModelError):
        model.stages_from(model.Blocks({}))


def test_a_loop_that_never_crosses_fails():
    with pytest.raises(model.ModelError):
        model.margins(replace(plain(), gm1=1e-15), np.logspace(0, 2, 10))


def test_the_bench_figures_come_from_the_model():
    from nowcap.modelbench import NOISE_PORTS, BlockRecord, RegulatorRecord, model_figures

    p = miller(tau1z=0.0, tau1p=0.0, tau2z=0.0, tau2p=0.0)
    hz = np.array([10.0, 1e3, 1e5])
    blocks = BlockRecord(Readings(table_for(p)), hz, {port: np.full(3, 1e-12) for port in NOISE_PORTS})
    psrr_hz = np.array([1e4, 1e5, 1e6, 1e7])
    regulator = RegulatorRecord({}, psrr_hz, np.full(4, 30.0),
                                {"loop_pm_deg": 50.0, "loop_ugf_hz": 2e6, "loop_gm_db": 15.0, "noise_uvrms": 20.0})
    read = model.stages_from(blocks.blocks)
    result = model_figures(regulator, blocks, read, model.supply_from(blocks.blocks), 27.0)
    assert result["model_pm_deg"] == pytest.approx(model.margins(read).pm_deg)
    assert result["pm_err_deg"] == pytest.approx(abs(result["model_pm_deg"] - 50.0))
    assert result["psrr_100k_err_db"] == pytest.approx(abs(result["model_psrr_100k_db"] - 30.0))
    assert sum(result[f"model_share_{path}_1m_pct"] for path in model.PATHS) == pytest.approx(100.0)
    shares = [result[key] for key in result if key.startswith("model_noise_share_")]
    assert sum(shares) == pytest.approx(100.0)
