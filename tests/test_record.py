from pathlib import Path

import numpy as np
import pytest

from nowcap import record
from nowcap.offsetbench import CODES
from nowcap.record import (
    LOADS_A, SUPPLIES_V, TEMPERATURES_C, Outcome, Point, RecordError, outcome, points, read_run, read_runs,
    read_search, simulate, spread, trim_codes,
)

CASE = Path(__file__).parent / "cases" / "record" / "command.log"
STEP = 0.00225


def case_text(vdd=1.8, temp=27, iload=0.005, seed="7", **figures):
    lines = []
    for line in CASE.read_text().splitlines():
        if line.startswith("conditions"):
            line = f"conditions vdd {vdd} temp {temp} iload {iload} seed {seed}"
        name = line.split(" = ")[0]
        if name in figures:
            line = f"{name} = {figures[name]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def write_run(folder, name, text):
    run = folder / "spec" / "offset" / name
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)


def grid_of(offset_v=0.0, step=STEP, shift=None):
    """A mismatch-free part whose code c multiplies the output by 1 + c * step, at every point."""
    shift = shift or (lambda vdd, iload, temp: 0.0)
    ratios = np.array([(2 / 3) / (1 + step * code) for code in CODES])
    return {
        (vdd, iload, temp): Point(vdd, iload, temp, 0.8, offset_v + shift(vdd, iload, temp), ratios)
        for vdd in SUPPLIES_V for iload in LOADS_A for temp in TEMPERATURES_C
    }


# one run's printout

def test_run_from_the_typed_case():
    run = read_run(CASE.read_text(), "case")
    assert (run.vdd, run.temp, run.iload, run.seed) == (1.8, 27.0, 0.005, "7")
    assert run.figures["offset_mv"] == 1.2
    assert run.ratios[0] == pytest.approx(2 / 3, abs=1e-9)
    assert run.ratios[15] == pytest.approx(2 / 3 - 15 * 1500e-6, abs=1e-9)


def test_a_run_without_conditions_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("conditions"))
    with pytest.raises(RecordError, match="no conditions"):
        read_run(text, "case")


def test_a_missing_code_or_figure_fails():
    text = CASE.read_text()
    without_four = "\n".join(line for line in text.splitlines() if not line.startswith("step_table code 4 "))
    with pytest.raises(RecordError, match="no ratio for code 4"):
        read_run(without_four, "case")
    with pytest.raises(RecordError, match="unknown or given twice"):
        read_run(text.replace("step_table code 4 ", "step_table code 44 "), "case")
    with pytest.raises(RecordError, match="no figure offset_mv"):
        read_run(text.replace("offset_mv = 1.2\n", ""), "case")
    with pytest.raises(RecordError, match="unreadable"):
        read_run(text.replace("offset_mv = 1.2", "offset_mv = 1.2.3"), "case")


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(RecordError, match="no runs"):
        read_runs(tmp_path)


# the samples' spreads

def test_spreads_of_the_samples(tmp_path):
    offsets = [1.0, 3.0] * 15
    for index, offset in enumerate(offsets):
        write_run(tmp_path, f"sample_{index}", case_text(seed=index + 1, offset_mv=offset, model_error_mv=2 * offset))
    result = spread(read_runs(tmp_path))
    assert result.count == 30
    assert result.offset_mv == pytest.approx(np.std(offsets, ddof=1))
    assert result.model_mv == pytest.approx(2 * np.std(offsets, ddof=1))
    assert result.offset_mean_mv == pytest.approx(2.0)
    assert result.ratio_rel == pytest.approx(0.0, abs=1e-12)
    assert result.regulator_mv == pytest.approx(0.0, abs=1e-12)


def test_too_few_samples_or_shared_seeds_fail(tmp_path):
    runs = [read_run(case_text(seed=index + 1), "case") for index in range(29)]
    with pytest.raises(RecordError, match="29 mismatch samples"):
        spread(runs)
    with pytest.raises(RecordError, match="seed of their own"):
        spread(runs + [read_run(case_text(seed=1), "case")])
    with pytest.raises(RecordError, match="seed of their own"):
        spread(runs + [read_run(case_text(seed="none"), "case")])


# the mismatch-free points

def test_every_point_once(tmp_path):
    runs = [read_run(case_text(vdd, temp, iload, "none"), "case")
            for vdd in SUPPLIES_V for iload in LOADS_A for temp in TEMPERATURES_C]
    grid = points(runs)
    assert len(grid) == 27
    with pytest.raises(RecordError, match="no run at"):
        points(runs[1:])
    with pytest.raises(RecordError, match="twice"):
        points(runs + runs[:1])
    with pytest.raises(RecordError, match="with mismatch"):
        points(runs + [read_run(case_text(seed=3), "case")])


def test_shifts_around_the_trim_point():
    grid = grid_of(shift=lambda vdd, iload, temp: 1e-3 * (vdd - 1.8))
    shifts = record.nominal_shifts_mv(grid)
    assert shifts.max() == pytest.approx(1.5 * 0.18, rel=1e-6)
    assert shifts.min() == pytest.approx(-1.5 * 0.18, rel=1e-6)


# the procedure and the parts

def test_codes_round_to_the_nearest_and_clamp():
    readings = np.array([1.2, 1.2 - 0.0027 * 1.4, 1.2 - 0.0027 * 1.6, 1.2 + 0.0027 * 3.2, 1.0, 1.4])
    assert list(trim_codes(readings)) == [0, 1, 2, -3, 15, -16]


def test_an_exact_part_trims_to_its_point():
    untrimmed, codes, trimmed = simulate(grid_of(), 0.0, 0.0, 0.8, parts=10)
    assert np.allclose(untrimmed, 1.2)
    assert np.all(codes == 0)
    assert np.allclose(trimmed, 1.2)


def test_a_low_reference_takes_the_nearest_code():
    # 1.176 V untrimmed, 24 mV low, is 8.9 steps of 2.7 mV
    untrimmed, codes, trimmed = simulate(grid_of(), 0.0, 0.0, 0.784, parts=4)
    assert np.allclose(untrimmed, 1.176)
    assert np.all(codes == 9)
    assert np.allclose(trimmed, 1.176 * (1 + 9 * STEP))


def test_the_draw_is_fixed_and_spreads_as_asked():
    first = simulate(grid_of(), 2e-3, 0.0, 0.8, parts=20000)
    second = simulate(grid_of(), 2e-3, 0.0, 0.8, parts=20000)
    assert np.array_equal(first[0], second[0])
    assert np.std(first[0]) == pytest.approx(1.5 * 2e-3, rel=0.03)


def test_yields_count_the_worst_point_of_each_part():
    errors = np.array([[0.005, -0.001], [0.008, 0.0], [0.0, -0.010]])
    result = outcome(0.8, np.full(3, 1.2), np.array([0, 15, -16]), 1.2 + errors)
    assert result.yields[0.75] == pytest.approx(2 / 3)
    assert result.yields[0.5] == pytest.approx(1 / 3)
    assert result.clamped == 2
    assert result.lowest_v == pytest.approx(1.19)
    assert result.highest_v == pytest.approx(1.208)


# the transistor search beside

def test_search_absent_or_present(tmp_path):
    assert read_search(tmp_path) == {}
    for index, (low, high) in enumerate(((1.195, 1.204), (1.193, 1.206))):
        run = tmp_path / "ldo" / "spec" / "trim_search" / f"tt_sample_{index + 1}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"trimmed_vout_min_v = {low}\ntrimmed_vout_max_v = {high}\n")
    assert read_search(tmp_path) == {"ldo": (2, 1.193, 1.206)}


def test_a_search_run_without_its_figures_fails(tmp_path):
    run = tmp_path / "ldo" / "spec" / "trim_search" / "tt_sample_1"
    run.mkdir(parents=True)
    (run / "run.log").write_text("trimmed_vout_min_v = 1.195\n")
    with pytest.raises(RecordError, match="printed no"):
        read_search(tmp_path)


# the whole record

def test_record_from_folders(tmp_path):
    samples, grid, out = tmp_path / "samples", tmp_path / "points", tmp_path / "record.rst"
    for index in range(30):
        write_run(samples, f"sample_{index}", case_text(seed=index + 1, offset_mv=0.5 * (index % 5)))
    for vdd in SUPPLIES_V:
        for iload in LOADS_A:
            for temp in TEMPERATURES_C:
                write_run(grid, f"{vdd}_{iload}_{temp}", case_text(vdd, temp, iload, "none"))
    code = record.main(["--samples", str(samples), "--points", str(grid), "--search", str(tmp_path / "none"),
                        "--out", str(out)])
    assert code == 0
    text = out.read_text()
    assert "make record" in text
    assert "was not run" in text
    assert "0.784 V" in text and "0.816 V" in text


def test_record_fails_without_samples(tmp_path, capsys):
    assert record.main(["--samples", str(tmp_path), "--points", str(tmp_path)]) == 1
    assert "no runs" in capsys.readouterr().err
