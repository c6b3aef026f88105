"""Tests for the trim figures."""

import pytest

from nowcap import trim
from nowcap.trim import CODES, TrimError, change_figures, figures, read_changes, read_log

# A step of 2.7 mV is 0.225% of 1.2 V.
STEP_UV = 2700.0


def log_text(offsets, drifts=None, extra="", spikes=None):
    """A bench log; each change stays between its two levels unless spikes moves its (high, low)."""
    drifts = drifts or {}
    spikes = spikes or {}
    lines = ["Circuit: * run at tt, 1.8 V, 27 C", "Doing analysis at TEMP = 27.000000"]
    for code in CODES:
        if code in offsets:
            lines.append(f"trim_code {code} offset_uv {offsets[code]:g} drift_uv {drifts.get(code, 0.0):g}")
        if code - 1 in offsets and code in offsets:
            high = max(offsets[code - 1], offsets[code]) + spikes.get(code, (0.0, 0.0))[0]
            low = min(offsets[code - 1], offsets[code]) - spikes.get(code, (0.0, 0.0))[1]
            lines.append(f"trim_change {code} high_uv {high:g} low_uv {low:g}")
    return "\n".join(lines) + "\n" + extra


def linear(step_uv=STEP_UV):
    return {code: code * step_uv for code in CODES}


def test_linear_trim():
    result = figures(read_log(log_text(linear())))
    assert result["trim_range_up_pct"] == pytest.approx(15 * 0.225)
    assert result["trim_range_down_pct"] == pytest.approx(16 * 0.225)
    assert result["trim_step_mean_pct"] == pytest.approx(0.225)
    assert result["trim_step_min_pct"] == pytest.approx(0.225)
    assert result["trim_dnl"] == pytest.approx(0.0, abs=1e-9)


def test_double_step_doubles_every_figure():
    result = figures(read_log(log_text(linear(2 * STEP_UV))))
    assert result["trim_range_up_pct"] == pytest.approx(15 * 0.45)
    assert result["trim_range_down_pct"] == pytest.approx(16 * 0.45)
    assert result["trim_step_mean_pct"] == pytest.approx(0.45)


def test_range_up_and_down_are_not_swapped():
    offsets = linear()
    for code in CODES:
        if code > 0:
            offsets[code] = 2 * code * STEP_UV
    result = figures(read_log(log_text(offsets)))
    assert result["trim_range_up_pct"] == pytest.approx(15 * 0.45)
    assert result["trim_range_down_pct"] == pytest.approx(16 * 0.225)


def with_step(offsets, code, step_uv):
    """The step from code - 1 to code set to step_uv, every later output moved with it."""
    shifted = dict(offsets)
    change = step_uv - (offsets[code] - offsets[code - 1])
    for later in CODES:
        if later >= code:
            shifted[later] += change
    return shifted


@pytest.mark.parametrize("big_code, small_code", [(-10, 8), (8, -10)])
def test_dnl_takes_the_step_farthest_from_the_mean(big_code, small_code):
    # one step 2.5 times the others and one step a quarter of them, in both orders
    offsets = with_step(with_step(linear(), big_code, 2.5 * STEP_UV), small_code, 0.25 * STEP_UV)
    mean = (29 * STEP_UV + 2.5 * STEP_UV + 0.25 * STEP_UV) / 31
    result = figures(read_log(log_text(offsets)))
    assert result["trim_dnl"] == pytest.approx((2.5 * STEP_UV - mean) / mean)
    assert result["trim_step_min_pct"] == pytest.approx(100 * 0.25 * STEP_UV * 1e-6 / 1.2)
    assert result["trim_step_max_pct"] == pytest.approx(100 * 2.5 * STEP_UV * 1e-6 / 1.2)


def test_a_negative_step_shows_in_the_dnl():
    offsets = with_step(linear(), 3, -STEP_UV)
    mean = 29 * STEP_UV / 31
    result = figures(read_log(log_text(offsets)))
    assert result["trim_dnl"] == pytest.approx((mean + STEP_UV) / mean)
    assert result["trim_step_min_pct"] < 0


@pytest.mark.parametrize("first, second", [(-16, 15), (15, -16)])
def test_drift_takes_the_largest_either_way(first, second):
    drifts = {first: -3.0, second: 1.5}
    result = figures(read_log(log_text(linear(), drifts)))
    assert result["trim_drift_uv"] == pytest.approx(3.0)


def test_falling_output_fails():
    with pytest.raises(TrimError, match="falls"):
        figures(read_log(log_text(linear(-STEP_UV))))


def test_missing_code_fails():
    offsets = linear()
    del offsets[7]
    with pytest.raises(TrimError, match="no output for code 7"):
        read_log(log_text(offsets))


def test_empty_log_fails():
    with pytest.raises(TrimError, match="no output for code -16"):
        read_log("Error: no such vector\n")


def test_code_given_twice_fails():
    with pytest.raises(TrimError, match="twice"):
        read_log(log_text(linear(), extra="trim_code 3 offset_uv 10 drift_uv 0\n"))


@pytest.mark.parametrize("line", [
    "trim_code 3 offset_uv 10",
    "trim_code 3 offset 10 drift_uv 0",
    "trim_code 3 offset_uv ten drift_uv 0",
    "trim_code 3 offset_uv nan drift_uv 0",
    "trim_code 3.5 offset_uv 10 drift_uv 0",
    "trim_code 16 offset_uv 10 drift_uv 0",
])
def test_garbled_line_fails(line):
    offsets = linear()
    del offsets[3]
    with pytest.raises(TrimError):
        read_log(log_text(offsets, extra=line + "\n"))


def changes_of(text):
    return change_figures(read_log(text), read_changes(text))


def test_change_within_its_levels_is_zero():
    result = changes_of(log_text(linear()))
    assert result["code_change_mv"] == pytest.approx(0.0)


@pytest.mark.parametrize("first, second", [(0, 9), (9, 0)])
def test_change_takes_the_largest_excursion_either_way(first, second):
    # 3 mV above the higher level at one code, 1 mV under the lower at the other, in both orders
    text = log_text(linear(), spikes={first: (3000.0, 0.0), second: (0.0, 1000.0)})
    result = changes_of(text)
    assert result["code_change_mv"] == pytest.approx(3.0)
    assert result["code_change_to_code"] == first


def test_change_below_the_lower_level_counts():
    result = changes_of(log_text(linear(), spikes={-15: (0.0, 2000.0)}))
    assert result["code_change_mv"] == pytest.approx(2.0)
    assert result["code_change_to_code"] == -15


def test_missing_change_fails():
    text = "\n".join(line for line in log_text(linear()).splitlines() if not line.startswith("trim_change 4 "))
    with pytest.raises(TrimError, match="no change to code 4"):
        read_changes(text)


@pytest.mark.parametrize("line", [
    "trim_change 4 high_uv 10",
    "trim_change 4 high_uv ten low_uv 0",
    "trim_change 4 high_uv 0 low_uv 10",
    "trim_change -16 high_uv 10 low_uv 0",
])
def test_garbled_change_fails(line):
    text = "\n".join(line for line in log_text(linear()).splitlines() if not line.startswith("trim_change 4 "))
    with pytest.raises(TrimError):
        read_changes(text + "\n" + line + "\n")


def test_module_prints_figures(tmp_path, run_post):
    (tmp_path / "run.log").write_text(log_text(linear()))
    run = run_post("nowcap.trim", tmp_path)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(printed["trim_step_mean_pct"]) == pytest.approx(0.225)
    assert float(printed["trim_range_down_pct"]) == pytest.approx(3.6)


def test_module_without_log(tmp_path, run_post):
    run = run_post("nowcap.trim", tmp_path)
    assert run.returncode == 1
    assert "cannot read" in run.stderr
    assert run.stdout == ""


def test_module_without_folder(run_post):
    run = run_post("nowcap.trim", None)
    assert run.returncode == 1
    assert "SIGNOFF_DIR" in run.stderr
    assert run.stdout == ""


def test_main_garbled_log(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log_text(linear(), extra="trim_code 0 offset_uv 1e-3\n"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trim.main() == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "garbled" in err
