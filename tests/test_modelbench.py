import numpy as np
import pytest

from nowcap.modelbench import (
    LEVELS, NOISE_PORTS, ModelBenchError, read_blocks, read_regulator, spice_number, wire_loads,
)

REGULATOR_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
level_vin = 1.794922639923e+00
level_ref = 8.000000000000e-01
level_fb = 8.010075217235e-01
level_vout = 1.201515377181e+00
level_gate = 5.072047723354e-01
level_nb = 5.918135176710e-01
level_sense = 6.635488984404e-01
level_v1 = 9.789926464559e-01
psrr_hz 10000 100000 1e+06 1e+07
psrr_db 41.8 40.1 18.9 0.98
ugf_hz              =  2.271634e+06
loop_pm_deg 61.0326
loop_gm_db 19.5758
loop_ugf_hz 2.27163E+06
noise_uvrms 24.0334
"""


def blocks_log(noise_points=3):
    lines = ["y ea1_v1 ea1_fb 1000 -0.000161821 -4.84962e-09", "y ea1_v1 ea1_fb 1e6 -0.000161793 -4.84957e-06"]
    lines.append("noise_hz " + " ".join(str(10 ** (k + 1)) for k in range(noise_points)))
    for port in NOISE_PORTS:
        lines.append(f"noise {port} " + " ".join(["1e-12"] * noise_points))
    return "\n".join(lines) + "\n"


def test_regulator_log_reads_back():
    record = read_regulator(REGULATOR_LOG)
    assert set(record.levels) == set(LEVELS)
    assert record.levels["v1"] == pytest.approx(0.97899264646)
    assert record.loop["loop_pm_deg"] == pytest.approx(61.0326)
    assert list(record.psrr_hz) == [1e4, 1e5, 1e6, 1e7]


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("level_v1 = 9.789926464559e-01\n", ""),
    lambda text: text.replace("loop_pm_deg 61.0326", "loop_pm_deg"),
    lambda text: text.replace("noise_uvrms 24.0334\n", ""),
    lambda text: text.replace("level_nb = 5.918135176710e-01", "level_nb = nan?"),
    lambda text: text + "Error: no such vector\n",
])
def test_a_garbled_regulator_log_fails(damage):
    with pytest.raises(ModelBenchError):
        read_regulator(damage(REGULATOR_LOG))


def test_blocks_log_reads_back():
    record = read_blocks(blocks_log())
    assert record.blocks("ea1_v1", "ea1_fb", 1e6) == pytest.approx(complex(-0.000161793, -4.84957e-06))
    assert len(record.noise_hz) == 3
    assert np.all(record.noise["bias_nb"] == 1e-12)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("noise bias_nb", "noise nowhere"),
    lambda text: text.replace("y ea1_v1 ea1_fb 1000 -0.000161821 -4.84962e-09", "y ea1_v1 ea1_fb 1000 -0.00016"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("noise comp_zero")),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("y ")),
    lambda text: text.replace("noise pass_gate 1e-12 1e-12 1e-12", "noise pass_gate 1e-12 1e-12"),
])
def test_a_garbled_blocks_log_fails(damage):
    with pytest.raises(ModelBenchError):
        read_blocks(damage(blocks_log()))


CORE = """.subckt ldo_core vin gnd ref fb nb gate vout run runb sense
Cw0 fb gate 1e-15
Cw1 gate gnd 2e-15
Cw2 v1 gnd 3e-15
Cw3 ref fb 1e-15
Cw4 nb gnd 4e-15
Cw5 sense gnd 5e-15
Cw6 vout gnd 6e-15
X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
.subckt ldo_pass vin gnd gate vout
C9 gate gnd 1p
.ends
"""

PARENT = """.subckt ldo_open vin ref vout gnd fbtap fb
cw_gate gate gnd 60f
cw_vout vout gnd 150f
cw_fbtap fbtap gnd 20f
cw_nb nb gnd 40f
cw_sense sense gnd 40f
.ends ldo_open
"""


def test_wire_loads_add_the_core_and_the_estimates():
    loads = wire_loads(CORE, PARENT)
    assert loads["gate"] == pytest.approx(3e-15)
    assert loads["fb"] == pytest.approx(2e-15)
    assert loads["gate_top"] == pytest.approx(60e-15)
    assert loads["nb"] == pytest.approx(44e-15)
    assert loads["fbtap"] == pytest.approx(20e-15)


def test_a_core_without_a_net_fails():
    with pytest.raises(ModelBenchError):
        wire_loads(CORE.replace("Cw2 v1 gnd 3e-15\n", ""), PARENT)
    with pytest.raises(ModelBenchError):
        wire_loads(CORE.replace("ldo_core", "ldo_other"), PARENT)
    with pytest.raises(ModelBenchError):
        wire_loads(CORE, PARENT.replace("cw_fbtap fbtap gnd 20f\n", ""))


def test_spice_numbers():
    assert spice_number("60f") == pytest.approx(60e-15)
    assert spice_number("1.5e-12") == pytest.approx(1.5e-12)
    with pytest.raises(ModelBenchError):
        spice_number("lots")
