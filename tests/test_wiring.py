import pytest

from nowcap import wiring
from nowcap.wiring import WiringError, parse_value, report, wiring_by_net

NETLIST = """\
* two cells, the second one ours
.subckt other a b
Cw0 a b 1e-12
.ends
.subckt ldo_core vin gnd v1 gate
X0 v1 gnd tail gnd sky130_fd_pr__nfet_01v8_lvt ad=10 pd=25.8 as=20 ps=51.6 w=25 l=4
X1 gate zero sky130_fd_pr__cap_mim_m3_1 l=28.5 w=28.5
Cw0 v1 gnd 3e-15
Cw1 gate v1 2.5f
Cw2 gnd gate 10fF
Cw3 vin gnd 1p
.ends
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    return path


# Known answers


def test_sums_each_capacitor_onto_both_nets(netlist):
    figures = report(netlist, "ldo_core", ["v1", "gate"])

    assert figures["wiring_v1_ff"] == pytest.approx(5.5)
    assert figures["wiring_gate_ff"] == pytest.approx(12.5)


def test_devices_and_other_cells_are_not_wiring(netlist):
    totals = wiring_by_net(netlist.read_text().splitlines(), "ldo_core")

    assert totals["zero"] == 0
    assert totals["a"] == 0
    assert totals["gnd"] == pytest.approx(3e-15 + 10e-15 + 1e-12)


def test_net_order_in_a_line_does_not_matter():
    forward = wiring_by_net([".subckt c x y", "C1 x y 2f", ".ends"], "c")
    backward = wiring_by_net([".subckt c x y", "C1 y x 2f", ".ends"], "c")

    assert forward == backward
    assert forward["x"] == pytest.approx(2e-15)


@pytest.mark.parametrize(
    "text, farads",
    [("1e-15", 1e-15), ("2f", 2e-15), ("2fF", 2e-15), ("3p", 3e-12), ("0.5n", 0.5e-9), ("4u", 4e-6), ("1m", 1e-3)],
)
def test_values_and_suffixes(text, farads):
    assert parse_value(text) == pytest.approx(farads)


def test_main_prints_femtofarads(netlist, capsys):
    assert wiring.main(["--cell", "ldo_core", "--netlist", str(netlist), "v1"]) == 0

    assert capsys.readouterr().out == "wiring_v1_ff = 5.500\n"


def test_main_reads_the_signoff_netlist(netlist, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))

    assert wiring.main(["--cell", "ldo_core", "gate"]) == 0
    assert "wiring_gate_ff = 12.500" in capsys.readouterr().out


# Missing or garbled input


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(WiringError, match="not found"):
        report(tmp_path / "absent.spice", "ldo_core", ["v1"])


def test_missing_cell_fails(netlist):
    with pytest.raises(WiringError, match="no .subckt ldo_bias"):
        report(netlist, "ldo_bias", ["v1"])


def test_unclosed_cell_fails():
    with pytest.raises(WiringError, match="has no .ends"):
        wiring_by_net([".subckt c x y", "C1 x y 2f"], "c")


def test_missing_net_fails(netlist):
    with pytest.raises(WiringError, match="no wiring capacitance on fb"):
        report(netlist, "ldo_core", ["v1", "fb"])


@pytest.mark.parametrize("line", ["C1 x y", "C1 x y value", "C1 x y c=2f", "C1 x y -1f"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(WiringError):
        wiring_by_net([".subckt c x y", line, ".ends"], "c")


def test_main_without_a_netlist_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)

    assert wiring.main(["--cell", "ldo_core", "v1"]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


# Wiring between blocks

TOP = """\
.subckt ldo vin gnd vout
Cw0 gate gnd 50f
Cw1 vout gnd 200f
Cw2 gate vout 10f
.ends
.subckt ldo_core vin gnd gate vout
Cw0 gate gnd 20f
Cw1 vout gnd 30f
.ends
.subckt ldo_pass vin gnd
+ gate vout
Cw0 gate gnd 15f
.ends
"""

SCHEMATIC = """\
* drawn top
.subckt ldo vin gnd vout
xcore vin gnd gate vout ldo_core
xpass vin gnd
+ gate vout ldo_pass $ wraps
xother gate gnd something
.ends ldo
"""


def test_between_takes_each_block_off_its_ports():
    figures = wiring.between(TOP.splitlines(), SCHEMATIC.splitlines(), "ldo", ["ldo_core", "ldo_pass"], ["gate", "vout"])

    assert figures["wiring_gate_ff"] == pytest.approx(60 - 20 - 15)
    assert figures["wiring_vout_ff"] == pytest.approx(210 - 30)


def test_between_needs_the_top_in_the_schematic():
    with pytest.raises(WiringError, match="no .subckt ldo in the schematic"):
        wiring.between(TOP.splitlines(), ["* empty"], "ldo", ["ldo_core"], ["gate"])


def test_between_fails_on_a_port_count_that_differs():
    schematic = SCHEMATIC.replace("xcore vin gnd gate vout ldo_core", "xcore vin gnd gate ldo_core")
    with pytest.raises(WiringError, match="ldo_core has 4 ports in the netlist and 3 in the call"):
        wiring.between(TOP.splitlines(), schematic.splitlines(), "ldo", ["ldo_core"], ["gate"])


def test_between_from_the_command_line(tmp_path, capsys):
    netlist, schematic = tmp_path / "top.spice", tmp_path / "ldo.spice"
    netlist.write_text(TOP)
    schematic.write_text(SCHEMATIC)

    assert wiring.main(["--cell", "ldo", "--netlist", str(netlist), "--less", "ldo_core,ldo_pass",
                        "--schematic", str(schematic), "gate"]) == 0
    assert "wiring_gate_ff = 25.000" in capsys.readouterr().out
    assert wiring.main(["--cell", "ldo", "--netlist", str(netlist), "--less", "ldo_core", "gate"]) == 1


def test_a_numbered_group_prints_its_widest_net(tmp_path, capsys):
    netlist = tmp_path / "top.spice"
    netlist.write_text(".subckt ldo sel0 sel1 sel10\nC0 sel0 gnd 2f\nC1 sel10 gnd 7f\nC2 sel1 sel0 1f\n.ends\n")

    assert wiring.main(["--cell", "ldo", "--netlist", str(netlist), "sel*"]) == 0
    out = capsys.readouterr().out
    assert "wiring_sel_max_ff = 7.000" in out
    assert "wiring_sel0_ff" not in out
    assert wiring.main(["--cell", "ldo", "--netlist", str(netlist), "trim*"]) == 1
