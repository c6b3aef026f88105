"""Tests for the production trim's figures."""

from pathlib import Path

import pytest

from nowcap.trimsearch import STEP_UV, TrimSearchError, chosen_code, figures, pins, read_log

CASE = Path(__file__).parent / "cases" / "trim_search"


def case_text():
    return (CASE / "run.log").read_text()


def replace_line(text, start, new):
    lines = [new if line.startswith(start) else line for line in text.splitlines()]
    return "\n".join(lines) + "\n"


def drop_line(text, start):
    return "\n".join(line for line in text.splitlines() if not line.startswith(start)) + "\n"


def test_case_figures():
    result = figures(read_log(case_text()))
    assert result["trim_ref_v"] == pytest.approx(0.8)
    assert result["vout_code0_v"] == pytest.approx(1.1939)
    assert result["trim_code"] == 2
    assert result["vout_trimmed_v"] == pytest.approx(1.1992)
    assert result["trimmed_vout_min_v"] == pytest.approx(1.1946)
    assert result["trimmed_vout_max_v"] == pytest.approx(1.2032)
    assert result["trimmed_spread_mv"] == pytest.approx(8.6)
    assert result["vout_corner_v"] == pytest.approx(1.1992)


def test_low_output_asks_for_a_higher_code():
    assert chosen_code(-6100) == 2
    assert chosen_code(6100) == -2
    assert chosen_code(0) == 0


def test_code_rounds_to_the_nearest_step():
    assert chosen_code(-0.49 * STEP_UV) == 0
    assert chosen_code(-0.51 * STEP_UV) == 1
    assert chosen_code(1.49 * STEP_UV) == -1
    assert chosen_code(1.51 * STEP_UV) == -2


def test_code_clamps_to_the_range():
    assert chosen_code(-15.4 * STEP_UV) == 15
    assert chosen_code(-40 * STEP_UV) == 15
    assert chosen_code(15.9 * STEP_UV) == -16
    assert chosen_code(40 * STEP_UV) == -16


def test_pins_in_twos_complement():
    assert pins(0) == "00000"
    assert pins(1) == "00001"
    assert pins(-1) == "11111"
    assert pins(15) == "01111"
    assert pins(-16) == "10000"
    assert pins(-3) == "11101"


def test_a_code_that_the_procedure_does_not_give_fails():
    text = replace_line(case_text(), "trim_read", "trim_read code0_uv -6100 code 3 pins 00011 trimmed_uv -800")
    with pytest.raises(TrimSearchError, match="chose code 3"):
        read_log(text)


def test_pins_that_do_not_carry_the_code_fail():
    text = replace_line(case_text(), "trim_read", "trim_read code0_uv -6100 code 2 pins 00100 trimmed_uv -800")
    with pytest.raises(TrimSearchError, match="do not carry"):
        read_log(text)


def test_a_reading_on_half_a_step_may_round_either_way():
    for code, word in ((1, "00001"), (2, "00010")):
        line = f"trim_read code0_uv {-1.5 * STEP_UV:g} code {code} pins {word} trimmed_uv 0"
        assert read_log(replace_line(case_text(), "trim_read", line))["code"] == code


def test_missing_point_fails():
    with pytest.raises(TrimSearchError, match="11 of the 12"):
        read_log(drop_line(case_text(), "trim_point 125 C 1.98 V 10 mA"))


def test_point_given_twice_fails():
    text = case_text() + "trim_point 27 C 1.62 V 0.5 mA 400 uV\n"
    with pytest.raises(TrimSearchError, match="twice"):
        read_log(text)


def test_point_off_the_grid_fails():
    text = replace_line(case_text(), "trim_point 27 C 1.62 V 0.5 mA", "trim_point 27 C 1.8 V 0.5 mA 500 uV")
    with pytest.raises(TrimSearchError, match="no such point"):
        read_log(text)


def test_missing_reads_fail():
    for tag in ("trim_reference", "trim_read", "trim_corner"):
        with pytest.raises(TrimSearchError, match=f"0 '{tag}' lines"):
            read_log(drop_line(case_text(), tag))


def test_unreadable_number_fails():
    text = replace_line(case_text(), "trim_point -40 C 1.62 V 10 mA", "trim_point -40 C 1.62 V 10 mA nan uV")
    with pytest.raises(TrimSearchError, match="not a number"):
        read_log(text)


def test_post_script_prints_figures(run_post):
    result = run_post("nowcap.trimsearch", CASE)
    assert result.returncode == 0, result.stderr
    assert "trimmed_vout_min_v = 1.1946" in result.stdout
    assert "trim_code = 2" in result.stdout


def test_post_script_fails_without_its_log(run_post, tmp_path):
    assert run_post("nowcap.trimsearch", None).returncode == 1
    result = run_post("nowcap.trimsearch", tmp_path)
    assert result.returncode == 1
    assert "cannot read" in result.stderr
