from pathlib import Path

import pytest

from nowcap import sizing
from nowcap.sizing import SizingError, Tables, Target, check_instance, find_instance, load_targets

ROOT = Path(__file__).resolve().parent.parent
TARGETS = ROOT / "netlist" / "sizing.toml"
REAL_TABLES = ROOT / "build" / "gmid"

NETLIST = """\
* bias cell
.subckt ldo_bias vdd vss ibias
* unit sink
XMN1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ; diode
XMN2 out ibias vss vss
* the model and sizes follow on continuation lines
+ sky130_fd_pr__nfet_01v8
+ w = 19 l=2   $ second finger
+ M=1
XMP1 out out vdd vdd sky130_fd_pr__pfet_01v8 l=1 nf=2
.ends
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "ldo_bias.spice"
    path.write_text(NETLIST)
    return path


def unit_sink(instances=("XMN1", "XMN2"), **changes):
    fields = dict(cell="ldo_bias", instances=instances, model="nfet_01v8", l_um=2.0, gm_id=10.0, id_ua=8.0, reason="test")
    fields.update(changes)
    return Target(**fields)


# Netlist parser


def test_single_line_instance(netlist):
    instance = find_instance(netlist, "XMN1")

    assert instance.model == "sky130_fd_pr__nfet_01v8"
    assert instance.nodes == ("ibias", "ibias", "vss", "vss")
    assert (instance.w, instance.l, instance.nf, instance.m) == (20, 2, 1, 1)
    assert instance.subckt == "ldo_bias"


def test_continuation_lines_and_comments(netlist):
    instance = find_instance(netlist, "xmn2")

    assert instance.model == "sky130_fd_pr__nfet_01v8"
    assert instance.nodes == ("out", "ibias", "vss", "vss")
    assert (instance.w, instance.l, instance.m) == (19, 2, 1)
    assert instance.line == 5


def test_missing_width(netlist):
    instance = find_instance(netlist, "XMP1")

    assert instance.nf == 2
    with pytest.raises(SizingError, match="XMP1 has no w="):
        instance.w


def test_instance_not_found(netlist):
    with pytest.raises(SizingError, match="instance XMN9 not found"):
        find_instance(netlist, "XMN9")


def test_netlist_not_found(tmp_path):
    with pytest.raises(SizingError, match="not found"):
        find_instance(tmp_path / "absent.spice", "XMN1")


def test_duplicated_instance(tmp_path):
    path = tmp_path / "twice.spice"
    path.write_text(NETLIST + NETLIST.replace("ldo_bias", "ldo_copy"))

    with pytest.raises(SizingError, match="more than once"):
        find_instance(path, "XMN1")


def test_expression_is_not_a_number(tmp_path):
    path = tmp_path / "expression.spice"
    path.write_text("XM1 d g s b sky130_fd_pr__nfet_01v8 w={2*wunit} l=1\n")

    with pytest.raises(SizingError, match="not a plain number"):
        find_instance(path, "XM1").w


@pytest.mark.parametrize("text, value", [("20", 20), ("0.5", 0.5), ("1e-1", 0.1), ("2u", 2e-6), ("3Meg", 3e6), ("4um", 4e-6)])
def test_spice_numbers(text, value):
    assert sizing.parse_number(text, "w") == pytest.approx(value)


# Targets file

GOOD_TARGET = """\
[[device]]
cell = "ldo_bias"
instances = ["XMN1", "XMN2"]
model = "nfet_01v8"
l_um = 2
gm_id = 10
id_ua = 8
reason = "unit sink device"
"""


def test_targets(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text(GOOD_TARGET)

    (target,) = load_targets(path)
    assert target == unit_sink(reason="unit sink device")
    assert target.fingers == 2


@pytest.mark.parametrize(
    "old, new, fault",
    [
        ('reason = "unit sink device"\n', "", "missing key reason"),
        ("gm_id = 10", "gm_id = 10\nvgs = 0.6", "unknown key vgs"),
        ('model = "nfet_01v8"', 'model = "nokit_nfet"', "no gm/ID table"),
        ("id_ua = 8", 'id_ua = "8"', "id_ua has the wrong type"),
        ("id_ua = 8", "id_ua = 0", "id_ua must be positive"),
        ('["XMN1", "XMN2"]', "[]", "non-empty list"),
        ('["XMN1", "XMN2"]', '["XMN1", "xmn1"]', "listed twice"),
    ],
)
def test_bad_targets(tmp_path, old, new, fault):
    path = tmp_path / "sizing.toml"
    path.write_text(GOOD_TARGET.replace(old, new))

    with pytest.raises(SizingError, match=fault):
        load_targets(path)


# Check against synthetic tables


def test_width_per_finger(square_law_table):
    width = sizing.width_per_finger(unit_sink(), Tables(square_law_table.parent))

    # 4 uA per finger at 4 uA/um
    assert width == pytest.approx(1.0, rel=0.01)


def test_check_within_tolerance(netlist):
    check_instance(unit_sink(), "XMN1", netlist.parent, 18.0)
    check_instance(unit_sink(), "XMN2", netlist.parent, 18.0)


def test_check_outside_tolerance(netlist):
    with pytest.raises(SizingError, match=r"\+33%"):
        check_instance(unit_sink(), "XMN1", netlist.parent, 15.0)


def test_check_wrong_model(netlist):
    with pytest.raises(SizingError, match="sizing.toml says sky130_fd_pr__nfet_01v8_lvt"):
        check_instance(unit_sink(model="nfet_01v8_lvt"), "XMN1", netlist.parent, 20.0)


def test_check_wrong_length(netlist):
    with pytest.raises(SizingError, match="l=2, sizing.toml says 4"):
        check_instance(unit_sink(l_um=4.0), "XMN1", netlist.parent, 20.0)


def test_check_counts_fingers(tmp_path):
    path = tmp_path / "ldo_bias.spice"
    path.write_text(NETLIST.replace("W=20 L=2 nf=1", "W=20 L=2 nf=2"))

    with pytest.raises(SizingError, match="nf=2 m=1"):
        check_instance(unit_sink(), "XMN1", tmp_path, 10.0)


def test_missing_table_names_make_gmid(tmp_path):
    with pytest.raises(SizingError, match="run make gmid"):
        sizing.width_per_finger(unit_sink(), Tables(tmp_path))


# Real netlists


def real_checks():
    return [
        pytest.param(target, name, id=f"{target.cell}.{name}")
        for target in load_targets(TARGETS)
        for name in target.instances
    ]


@pytest.mark.parametrize("target, name", real_checks())
def test_netlist_matches_table(target, name):
    width = sizing.width_per_finger(target, Tables(REAL_TABLES))
    check_instance(target, name, TARGETS.parent, width)
