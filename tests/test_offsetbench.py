from pathlib import Path

import numpy as np
import pytest

from nowcap.offsetbench import (
    CODES, NOMINAL_RATIO, OffsetError, Result, figures, read_divider, read_levels, read_sweep,
    step_table_lines, write_deck, zero_current,
)

CASES = Path(__file__).parent / "cases" / "offset"


def case(name):
    return (CASES / name).read_text()


def replace_line(text, start, new):
    return "\n".join(new if line.startswith(start) else line for line in text.splitlines()) + "\n"


# the regulator's levels

def test_levels_from_the_operating_point():
    levels = read_levels(case("op.log"))
    assert levels["ref"] == pytest.approx(0.8)
    assert levels["fb"] - levels["ref"] == pytest.approx(0.8733171421e-3)
    assert levels["sense"] == pytest.approx(0.6232224859795)
    assert len(levels) == 7


def test_a_missing_level_fails():
    with pytest.raises(OffsetError, match="no level for nb"):
        read_levels(replace_line(case("op.log"), "level_nb", ""))


def test_a_level_given_twice_fails():
    with pytest.raises(OffsetError, match="twice"):
        read_levels(case("op.log") + "level_v1 = 1.0\n")


def test_a_garbled_level_fails():
    with pytest.raises(OffsetError, match="garbled"):
        read_levels(replace_line(case("op.log"), "level_v1", "level_v1 = 0.98 V"))
    with pytest.raises(OffsetError, match="unreadable"):
        read_levels(replace_line(case("op.log"), "level_v1", "level_v1 = nan?"))


def test_an_ngspice_error_fails():
    with pytest.raises(OffsetError, match="ngspice reported"):
        read_levels(case("op.log") + "Error: no such vector xdut.sense\n")
    with pytest.raises(OffsetError, match="ngspice reported"):
        read_levels(case("op.log") + "op simulation(s) aborted\n")


# ldo_ea1's sweep

def test_offset_is_the_zero_crossing():
    assert zero_current(*read_sweep(case("ea1.log"))) == pytest.approx(0.25e-3)


def test_an_exact_zero_is_taken_as_it_is():
    difference = np.array([-1e-3, 0.0, 1e-3])
    assert zero_current(difference, np.array([-2e-9, 0.0, 3e-9])) == 0.0


def test_a_falling_current_crosses_as_well():
    difference = np.linspace(-2e-3, 2e-3, 5)
    assert zero_current(difference, -1e-4 * (difference + 0.5e-3)) == pytest.approx(-0.5e-3)


def test_no_crossing_fails():
    difference = np.linspace(-2e-3, 2e-3, 5)
    with pytest.raises(OffsetError, match="0 times"):
        zero_current(difference, 1e-4 * (difference + 5e-3))


def test_two_crossings_fail():
    difference = np.linspace(-2e-3, 2e-3, 5)
    with pytest.raises(OffsetError, match="2 times"):
        zero_current(difference, np.array([1.0, -1.0, -1.0, -1.0, 1.0]))


def test_a_short_or_unequal_sweep_fails():
    with pytest.raises(OffsetError, match="garbled"):
        read_sweep(replace_line(case("ea1.log"), "ea1_v1_current_a", "ea1_v1_current_a -1E-08 1E-08"))
    with pytest.raises(OffsetError, match="no curve"):
        read_sweep(replace_line(case("ea1.log"), "ea1_v1_current_a", ""))


# the divider

def test_ratio_at_every_code():
    ratios = read_divider(case("divider.log"))
    assert sorted(ratios) == list(CODES)
    assert ratios[0] == pytest.approx(NOMINAL_RATIO - 3.5e-6, abs=1e-12)
    assert ratios[-16] - ratios[15] == pytest.approx(31 * 1500e-6)


def test_a_missing_code_fails():
    with pytest.raises(OffsetError, match="no ratio for code 7"):
        read_divider(replace_line(case("divider.log"), "divider_code 7 ", ""))


def test_a_code_given_twice_or_unknown_fails():
    with pytest.raises(OffsetError, match="twice"):
        read_divider(case("divider.log") + "divider_code 3 ratio_less_two_thirds_ppm 0\n")
    with pytest.raises(OffsetError, match="no such code"):
        read_divider(case("divider.log") + "divider_code 16 ratio_less_two_thirds_ppm 0\n")


# figures

def test_model_output_and_errors():
    levels = dict.fromkeys(("vin", "v1", "nb", "sense"), 1.0)
    levels.update(ref=0.8, fb=0.8009, vout=1.2012)
    ratios = {code: NOMINAL_RATIO * (1 - 0.0025 * code) for code in CODES}
    result = figures(Result(levels, 1e-3, ratios))
    assert result["model_vout_v"] == pytest.approx(1.2015)
    assert result["model_error_mv"] == pytest.approx(1.5)
    assert result["model_gap_mv"] == pytest.approx(0.3)
    assert result["vout_error_mv"] == pytest.approx(1.2)
    assert result["fb_less_ref_mv"] == pytest.approx(0.9)
    assert result["offset_mv"] == pytest.approx(1.0)
    assert result["divider_error_pct"] == pytest.approx(0.0, abs=1e-12)
    # a code up divides by one less step, so the output rises
    assert result["divider_step_mean_pct"] > 0.25


def test_step_table_lines_hold_every_code():
    lines = step_table_lines({code: 0.5 for code in CODES})
    assert len(lines) == 32
    assert lines[0] == "step_table code -16 ratio 0.500000000"


# decks and the command

def test_deck_gets_includes_and_parameters_after_its_title(tmp_path):
    source = tmp_path / "bench.sp"
    source.write_text("* bench: title\nv1 a 0 {level_vin}\n.end\n")
    target = tmp_path / "run.sp"
    write_deck(source, target, [Path("/kit/header.spice")], {"level_vin": 1.797441828001})
    assert target.read_text().splitlines() == [
        "* bench: title", ".include /kit/header.spice", ".param level_vin = 1.797441828", "v1 a 0 {level_vin}", ".end",
    ]


def test_command_without_its_run_folder_fails(run_post):
    result = run_post("nowcap.offsetbench", None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
