from pathlib import Path

import numpy as np
import pytest

from nowcap.network import (
    BRANCHES, C_FREQUENCY, G_FREQUENCY, HOLD_F, NODES, PORTS, SUPPLY_PATHS, ModelError, Network,
    OperatingPoint, Regulator, branch_places, network_from_holds,
)
from nowcap.modelbench import (
    ModelBenchError, at_frequency, core_names, network_figures, read_ports, read_psrr,
)


def one_pole(g_supply=1e-3, g_out=1e-1, c_out=1e-9, **branches):
    """Every node tied to ground by 1 S but vout, which vin feeds through the pass device's source."""
    conductance = {name: 1.0 if name.endswith("_self") else 0.0 for name in BRANCHES}
    capacitance = dict.fromkeys(BRANCHES, 0.0)
    conductance.update(vout_self=g_out, pass_source=g_supply, **branches)
    capacitance["vout_self"] = c_out
    return Regulator(conductance, capacitance)


def with_ea1_load(share):
    """A unit-gain chain from v1 to the gate, and a pass device of 1 mS, so vin reaches vout both ways."""
    return one_pole(ea1_supply=share, shift_gm=1.0, cs_gm=1.0, mirror_gm=1.0, pass_gm=1e-3)


def with_sense(supply, share, gm=0.0, source=0.0):
    """The same chain, with vin reaching v1 through the sense node and the tail share."""
    return one_pole(g_supply=source, sense_supply=supply, sense_gm=gm, share_v1=share,
                    shift_gm=1.0, cs_gm=1.0, mirror_gm=1.0, pass_gm=1e-3)


# one pole

def test_one_pole_psrr_known_answer():
    model = one_pole()
    assert model.psrr_db(1.0) == pytest.approx(40.0, abs=1e-6)
    pole = 1e-1 / (2 * np.pi * 1e-9)
    assert model.psrr_db(pole) == pytest.approx(40.0 + 10 * np.log10(2), abs=1e-6)
    assert model.psrr_db(100 * pole) == pytest.approx(80.0, abs=0.01)


def test_twice_the_supply_path_is_six_db_less():
    assert one_pole(2e-3).psrr_db(1e3) == pytest.approx(one_pole(1e-3).psrr_db(1e3) - 20 * np.log10(2), abs=1e-9)


def test_shares_add_up_and_an_opposing_path_reads_negative():
    model = with_ea1_load(0.25)
    shares = model.path_shares(1e3)
    assert sum(share for _, share in shares.values()) == pytest.approx(100.0)
    assert shares["pass"][1] == pytest.approx(100 / 0.75)
    assert shares["ea1_load"][1] == pytest.approx(-100 / 3)
    assert shares["pass"][0] == pytest.approx(40.0, abs=1e-6)
    assert shares["ea1_load"][0] == pytest.approx(40.0 - 20 * np.log10(0.25), abs=1e-6)
    assert model.psrr_without_db(1e3, "ea1_load") == pytest.approx(40.0, abs=1e-6)
    assert model.psrr_without_db(1e3, "pass") == pytest.approx(shares["ea1_load"][0], abs=1e-9)


def test_a_swapped_load_path_moves_the_psrr():
    # the same path with the opposite sign adds to the pass device's ripple
    assert with_ea1_load(-0.25).psrr_db(1e3) == pytest.approx(40.0 - 20 * np.log10(1.25), abs=1e-6)
    assert with_ea1_load(0.25).psrr_db(1e3) == pytest.approx(40.0 - 20 * np.log10(0.75), abs=1e-6)


# sense path

def test_sense_path_known_answer():
    # vout = 0.01 * supply * share, so 0.25 gives 40 - 20 log 0.25 dB
    assert with_sense(0.5, 0.5).psrr_db(1e3) == pytest.approx(40.0 - 20 * np.log10(0.25), abs=1e-6)


def test_twice_the_sense_supply_is_six_db_less():
    once, twice = with_sense(0.25, 0.5).psrr_db(1e3), with_sense(0.5, 0.5).psrr_db(1e3)
    assert twice == pytest.approx(once - 20 * np.log10(2), abs=1e-9)


def test_a_swapped_tail_share_moves_the_psrr():
    # with the pass device's 1 mS beside it, the share adds to or takes from its ripple
    assert with_sense(0.5, 0.5, source=1e-3).psrr_db(1e3) == pytest.approx(40.0 - 20 * np.log10(1.25), abs=1e-6)
    assert with_sense(0.5, -0.5, source=1e-3).psrr_db(1e3) == pytest.approx(40.0 - 20 * np.log10(0.75), abs=1e-6)


def test_the_gate_feeds_the_sense_finger():
    # sense = 0.5 (vin - gate) and gate = v1 = -0.5 sense, so vout = 0.01 / 3
    model = with_sense(0.5, 0.5, gm=0.5)
    assert model.psrr_db(1e3) == pytest.approx(40.0 + 20 * np.log10(3), abs=1e-6)


def test_the_sense_finger_counts_with_the_pass_device():
    assert "sense_supply" in SUPPLY_PATHS["pass"]
    assert "sense" not in SUPPLY_PATHS
    shares = with_sense(0.5, 0.5, source=1e-3).path_shares(1e3)
    assert shares["pass"][1] == pytest.approx(100.0)
    assert shares["pass"][0] == pytest.approx(40.0 - 20 * np.log10(1.25), abs=1e-6)
    assert sum(share for _, share in shares.values()) == pytest.approx(100.0)


def test_noise_of_one_node_known_answer():
    model = one_pole(g_out=1e-2, c_out=0.0)
    frequencies = np.linspace(10, 1e5, 11)
    density = {node: np.zeros(11) for node in NODES}
    density["vout"] = np.full(11, 1e-9)
    expected = 1e6 * 1e-9 / 1e-2 * np.sqrt(1e5 - 10)
    assert model.output_noise_uvrms(frequencies, density) == pytest.approx(expected, rel=1e-9)
    density["vout"] *= 2
    assert model.output_noise_uvrms(frequencies, density) == pytest.approx(2 * expected, rel=1e-9)


# branches

def test_every_branch_stands_in_the_equations():
    places = branch_places()
    assert all(places[name] for name in BRANCHES)
    assert {name for name, where in places.items() if len(where) == 2} == {"divider", "cm1", "cm2", "rz"}


def test_sense_branches_stand_where_the_circuit_puts_them():
    places = branch_places()
    assert places["sense_gm"] == [("sense", "gate", -1.0)]
    assert places["sense_supply"] == [("sense", "vin", 1.0)]
    assert places["sense_cascode"] == [("sense", "vout", -1.0)]
    assert places["sense_self"] == [("sense", "sense", -1.0)]
    assert {row for name in ("share_v1", "share_fb", "share_ref") for row, column, _ in places[name]
            if column == "sense"} == {"v1", "fb", "ref"}


def test_branches_read_back_from_their_network():
    rng = np.random.default_rng(3)
    model = Regulator({name: float(value) for name, value in zip(BRANCHES, rng.uniform(1e-6, 1e-3, len(BRANCHES)))},
                      {name: float(value) for name, value in zip(BRANCHES, rng.uniform(1e-15, 1e-12, len(BRANCHES)))})
    again = Regulator.from_network(model.network())
    for name in BRANCHES:
        assert again.conductance[name] == pytest.approx(model.conductance[name], rel=1e-12)
        assert again.capacitance[name] == pytest.approx(model.capacitance[name], rel=1e-12)


def test_gains_read_positive_with_the_nodal_signs():
    # a transconductance that pulls its node down stands as +Y in the measured matrix
    measured = one_pole().network()
    measured.conductance[PORTS.index("vout"), PORTS.index("gate")] = 60e-3
    measured.conductance[PORTS.index("v1"), PORTS.index("fb")] = -111e-6
    measured.conductance[PORTS.index("sense"), PORTS.index("gate")] = 338e-6
    measured.capacitance[PORTS.index("fb"), PORTS.index("sense")] = 806e-15
    model = Regulator.from_network(measured)
    assert model.report("pass_gm_ms") == pytest.approx(60.0)
    assert model.report("gm1_us") == pytest.approx(111.0)
    assert model.report("sense_gm_us") == pytest.approx(338.0)
    assert model.report("share_fb_ff") == pytest.approx(806.0)


# holds

def hold_currents(network):
    """Hold currents that a network gives with 1 F holds: (1 + Y / jwC) I = -Y."""
    holds = {}
    for frequency in (G_FREQUENCY, C_FREQUENCY):
        admittance = network.admittance(frequency)
        hold = 2j * np.pi * frequency * HOLD_F
        current = -np.linalg.solve(np.eye(len(PORTS)) + admittance / hold, admittance)
        for k, row in enumerate(PORTS):
            for j, column in enumerate(PORTS):
                holds[(row, column, frequency)] = current[k, j]
    return holds


def test_holds_give_back_the_network():
    rng = np.random.default_rng(7)
    conductance = np.eye(len(PORTS)) * 1e-3 + rng.normal(0, 1e-5, (len(PORTS),) * 2)
    capacitance = np.eye(len(PORTS)) * 1e-12 + rng.normal(0, 1e-14, (len(PORTS),) * 2)
    rebuilt = network_from_holds(hold_currents(Network(conductance, capacitance)))
    assert np.allclose(rebuilt.conductance, conductance, rtol=1e-6, atol=1e-12)
    assert np.allclose(rebuilt.capacitance, capacitance, rtol=1e-6, atol=1e-20)


def test_a_missing_hold_fails():
    holds = hold_currents(one_pole().network())
    del holds[("gate", "vout", C_FREQUENCY)]
    with pytest.raises(ModelError):
        network_from_holds(holds)


# operating point

def test_divider_error_and_offset_known_answer():
    op = OperatingPoint(vout=1.2, fb=0.804, ref=0.8)
    assert op.offset_mv == pytest.approx(4.0)
    assert op.divider_err_pct == pytest.approx(100 * (0.804 / 1.2 / (2 / 3) - 1))
    assert op.vout_model == pytest.approx(1.2)
    assert OperatingPoint(vout=1.2, fb=0.796, ref=0.8).offset_mv == pytest.approx(-4.0)
    assert OperatingPoint(vout=1.2, fb=0.8, ref=0.8).divider_err_pct == pytest.approx(0.0, abs=1e-9)


# readers

def ports_log(network, op=(1.2, 0.801, 0.8)):
    lines = [f"op_vout = {op[0]}", f"op_fb = {op[1]}", f"op_ref = {op[2]}"]
    for (row, column, frequency), current in hold_currents(network).items():
        lines.append(f"hold {row} {column} {frequency:g} {current.real:.17g} {current.imag:.17g}")
    for node in NODES:
        lines.append("noise_hz 10 100 1000")
        lines.append(f"noise {node} 1e-9 1e-9 1e-9")
    return "\n".join(lines) + "\n"


def psrr_log(values_db=(40.0, 40.0, 40.0, 40.0)):
    return "psrr_hz 10000 100000 1e+06 1e+07\npsrr_db " + " ".join(str(v) for v in values_db) + "\n"


def test_ports_log_reads_back():
    record = read_ports(ports_log(one_pole().network()))
    assert record.op.offset_mv == pytest.approx(1.0)
    assert Regulator.from_network(network_from_holds(record.holds)).psrr_db(1.0) == pytest.approx(40.0, abs=1e-4)
    assert list(record.noise_hz) == [10, 100, 1000]


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("op_fb =", "op_fbx ="),
    lambda text: text.replace("op_ref = 0.8", "op_ref 0.8"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("noise gate")),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("noise sense")),
    lambda text: text.replace("noise v1 1e-9 1e-9 1e-9", "noise v1 1e-9 1e-9"),
    lambda text: text.replace("hold vout vin 1000", "hold vout vin 1000 x", 1),
    lambda text: text.replace("hold vout vin 1000", "hold vout vin 1e3q", 1),
    lambda text: text + "Error: no such vector\n",
    lambda text: text + "noise simulation(s) aborted\n",
])
def test_a_garbled_ports_log_fails(damage):
    with pytest.raises(ModelBenchError):
        read_ports(damage(ports_log(one_pole().network())))


@pytest.mark.parametrize("missing", ["hold zero buffer 1e+06", "hold sense gate 1000", "hold fb sense 1e+06"])
def test_a_ports_log_without_one_hold_fails_in_the_model(missing):
    text = "\n".join(line for line in ports_log(one_pole().network()).splitlines() if not line.startswith(missing))
    with pytest.raises(ModelError):
        network_from_holds(read_ports(text).holds)


def test_the_port_deck_holds_every_node():
    deck = (Path(__file__).parents[1] / "benches" / "model_ports.sp").read_text()
    held = [line.split()[0][3:] for line in deck.splitlines() if line.startswith("ch_")]
    assert held == list(PORTS)
    sweeps = [line.split()[2:] for line in deck.splitlines() if line.strip().startswith("foreach ")]
    assert sweeps.count(list(PORTS)) == 2
    assert list(NODES) in sweeps


@pytest.mark.parametrize("text", [
    "",
    "psrr_hz 1 2 3\n",
    "psrr_hz 1 2 3\npsrr_db 1 2\n",
    "psrr_hz 1 2 3\npsrr_db 1 two 3\n",
])
def test_a_garbled_psrr_log_fails(text):
    with pytest.raises(ModelBenchError):
        read_psrr(text)


def test_a_missing_check_frequency_fails():
    with pytest.raises(ModelBenchError):
        at_frequency(np.array([1e4, 2e5]), np.array([1.0, 2.0]), 1e5)


@pytest.mark.parametrize("transistors_db", [37.0, 43.0])
def test_the_error_is_the_distance_either_way(transistors_db):
    model = one_pole(rz=1e-3)
    record = read_ports(ports_log(model.network()))
    measured = network_from_holds(record.holds)
    result = network_figures(record, measured, Regulator.from_network(measured),
                             *read_psrr(psrr_log((transistors_db,) * 4)))
    assert result["network_psrr_100k_db"] == pytest.approx(model.psrr_db(1e5), abs=1e-6)
    assert result["network_psrr_100k_err_db"] == pytest.approx(abs(model.psrr_db(1e5) - transistors_db), abs=1e-6)
    assert result["network_psrr_100k_err_db"] > 2.9
    assert result["network_rz_kohm"] == pytest.approx(1.0)


def test_a_missing_nulling_resistor_fails():
    with pytest.raises(ModelError):
        one_pole().report("rz_kohm")


def test_core_names_follow_the_netlist():
    deck = "ch_shift xdut.xcore.xea2_shift h_shift 1\nch_v1 xdut.xcore.v1 h_v1 1\n"
    assert core_names(deck, ".subckt ldo_core vin gnd\nX0 a b\n") == deck
    schematic = core_names(deck, ".subckt ldo_ea2 vin gnd v1 nb gate\n")
    assert "xdut.xcore.xea2.shift" in schematic
    assert "xdut.xcore.v1" in schematic
    assert core_names("ch_sense xdut.sense h_sense 1\n", ".subckt ldo_ea2 vin\n") == "ch_sense xdut.sense h_sense 1\n"
