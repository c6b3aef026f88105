"""Tests for the load-step figures."""

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from nowcap import loadstep
from nowcap.loadstep import LoadstepError, measure, read_record

# Synthetic bench
I_LOW = 0.5e-3
I_HIGH = 5e-3
EDGE = 1e-6
FIRST = 3e-6
SECOND = 12e-6
END = 20e-6
STEP = 2e-9
V_LIGHT = 1.2
V_HEAVY = 1.19
us = 1e-6

# The edge is found where iout has moved 2% of the step, 20 ns into a 1 us ramp.
DETECT = 0.02 * EDGE

# Responses as (time after the detected start, vout) corners. The rising one dips to
# 1.12 V and enters the 1% band of 1.19 V at 1.0 us. The falling one peaks at 1.29 V
# and enters the band of 1.2 V from above at 1.5 us.
RISE = [(0.0, V_LIGHT), (0.3 * us, 1.12), (1.0 * us, V_HEAVY * 0.99), (1.5 * us, V_HEAVY)]
FALL = [(0.0, V_HEAVY), (0.4 * us, 1.29), (1.5 * us, V_LIGHT * 1.01), (2.0 * us, V_LIGHT)]


def load_current(time, order, first=FIRST, second=SECOND):
    outer, inner = (I_LOW, I_HIGH) if order == "rise" else (I_HIGH, I_LOW)
    corners = [(0.0, outer), (first, outer), (first + EDGE, inner), (second, inner),
               (second + EDGE, outer), (max(END, time[-1]), outer)]
    return np.interp(time, *zip(*corners))


def record(order="rise", rise=RISE, fall=FALL, end=END):
    """Time, vout and iout of a bench with both edges, rising first or falling first."""
    time = np.arange(round(end / STEP) + 1) * STEP
    first, second = (rise, fall) if order == "rise" else (fall, rise)
    corners = [(0.0, first[0][1])]
    corners += [(FIRST + DETECT + offset, value) for offset, value in first]
    corners += [(SECOND + DETECT + offset, value) for offset, value in second]
    corners.append((end, second[-1][1]))
    vout = np.interp(time, *zip(*corners))
    return time, vout, load_current(time, order)


def rise_start(order):
    return (FIRST if order == "rise" else SECOND) + DETECT


def fall_start(order):
    return (SECOND if order == "rise" else FIRST) + DETECT


def write_record(path, columns, names=("time", "vout", "iout")):
    # Same layout as ngspice wrdata with wr_singlescale and wr_vecnames
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")
    return path


# Known answers

@pytest.mark.parametrize("order", ["rise", "fall"])
def test_known_record(order):
    result = measure(*record(order))
    assert result.rise_first == (order == "rise")
    assert result.undershoot_mv == pytest.approx(80.0, rel=0.01)
    assert result.settle_us == pytest.approx(1.0, rel=0.005)
    assert result.overshoot_fall_mv == pytest.approx(100.0, rel=0.01)
    assert result.settle_fall_us == pytest.approx(1.5, rel=0.005)
    assert result.rise.start == pytest.approx(rise_start(order), abs=1e-12)
    assert result.fall.start == pytest.approx(fall_start(order), abs=1e-12)
    assert result.rise.before_v == pytest.approx(V_LIGHT, abs=1e-9)
    assert result.rise.final_v == pytest.approx(V_HEAVY, abs=1e-9)
    assert result.fall.before_v == pytest.approx(V_HEAVY, abs=1e-9)
    assert result.fall.final_v == pytest.approx(V_LIGHT, abs=1e-9)


def test_orders_agree():
    forward = measure(*record("rise"))
    backward = measure(*record("fall"))
    assert backward.undershoot_mv == pytest.approx(forward.undershoot_mv, rel=1e-6)
    assert backward.settle_us == pytest.approx(forward.settle_us, rel=1e-6)


@pytest.mark.parametrize("order", ["rise", "fall"])
def test_falling_disturbance_stays_out(order):
    # A dip below the rising minimum and a late settle on the falling edge only
    wild = [(0.0, V_HEAVY), (0.2 * us, 0.9), (0.6 * us, 1.5), (2.5 * us, V_LIGHT * 1.01), (3.0 * us, V_LIGHT)]
    result = measure(*record(order, fall=wild))
    assert result.undershoot_mv == pytest.approx(80.0, rel=0.01)
    assert result.settle_us == pytest.approx(1.0, rel=0.005)
    assert result.overshoot_fall_mv == pytest.approx(310.0, rel=0.01)
    assert result.settle_fall_us == pytest.approx(2.5, rel=0.005)


RINGING_UP = [(0.0, V_LIGHT), (0.2 * us, 1.12), (0.5 * us, V_HEAVY * 0.99), (0.65 * us, V_HEAVY),
              (0.8 * us, V_HEAVY * 1.01), (0.9 * us, V_HEAVY * 1.02), (1.6 * us, V_HEAVY * 1.01),
              (2.0 * us, V_HEAVY)]
RINGING_DOWN = RINGING_UP[:-1] + [(1.8 * us, V_HEAVY * 0.985), (2.4 * us, V_HEAVY * 0.99), (2.8 * us, V_HEAVY)]


@pytest.mark.parametrize("order", ["rise", "fall"])
@pytest.mark.parametrize("shape, settle", [(RINGING_UP, 1.6), (RINGING_DOWN, 2.4)], ids=["from-above", "from-below"])
def test_ringing_takes_last_entry(order, shape, settle):
    result = measure(*record(order, rise=shape))
    assert result.settle_us == pytest.approx(settle, rel=0.005)
    assert result.undershoot_mv == pytest.approx(80.0, rel=0.01)


# The minimum at the ramp's end, and a deeper second dip well after it
AT_EDGE_END = [(0.0, V_LIGHT), (1.0 * us, 1.10), (1.6 * us, V_HEAVY * 0.99), (2.0 * us, V_HEAVY)]
LATER = [(0.0, V_LIGHT), (0.5 * us, 1.15), (1.0 * us, 1.16), (2.5 * us, 1.09),
         (3.2 * us, V_HEAVY * 0.99), (3.5 * us, V_HEAVY)]


@pytest.mark.parametrize("order", ["rise", "fall"])
@pytest.mark.parametrize("shape, undershoot, settle", [(AT_EDGE_END, 100.0, 1.6), (LATER, 110.0, 3.2)],
                         ids=["at-edge-end", "later"])
def test_minimum_position(order, shape, undershoot, settle):
    result = measure(*record(order, rise=shape))
    assert result.undershoot_mv == pytest.approx(undershoot, rel=0.01)
    assert result.settle_us == pytest.approx(settle, rel=0.005)


def test_final_value_is_time_weighted():
    # A tilt inside the band over the final window, sampled ten times denser in its first half
    time, vout, iout = record("rise")
    stop = fall_start("rise")
    keep = (time < stop - 1.0 * us) | (time > stop) | (np.round(time / STEP) % 10 == 0)
    dense = np.arange(stop - 1.0 * us, stop - 0.5 * us, STEP / 10)
    time = np.union1d(time[keep], dense)
    tilt = (time > stop - 1.0 * us) & (time < stop)
    vout = np.interp(time, *record("rise")[:2])
    vout[tilt] += 0.004 * ((time[tilt] - (stop - 1.0 * us)) / us - 0.5)
    iout = load_current(time, "rise")
    result = measure(time, vout, iout)
    assert result.rise.final_v == pytest.approx(V_HEAVY, abs=2e-5)


@pytest.mark.parametrize("order", ["rise", "fall"])
def test_level_before_edge_is_a_mean(order):
    # A tilt that ends 4 mV low at the edge's start and averages to 1.2 V
    time, vout, iout = record(order)
    start = rise_start(order)
    tilt = (time >= start - 1.0 * us) & (time <= start + STEP / 2)
    vout[tilt] += 0.004 - 0.008 * (time[tilt] - (start - 1.0 * us)) / us
    result = measure(time, vout, iout)
    assert result.rise.before_v == pytest.approx(V_LIGHT, abs=2e-5)
    assert result.undershoot_mv == pytest.approx(80.0, rel=0.001)


def ringing(order, edge):
    """A record whose output rings 30 mV until the edge's window ends, at a crest there."""
    time, vout, iout = record(order)
    own, other = (rise_start(order), fall_start(order)) if edge == "rise" else (fall_start(order), rise_start(order))
    stop = other if other > own else time[-1]
    hold = (time > own + 2.0 * us) & (time <= stop)
    vout[hold] += 0.03 * np.cos(2 * np.pi * (time[hold] - stop) / (0.5 * us))
    return time, vout, iout


@pytest.mark.parametrize("order", ["rise", "fall"])
def test_rising_never_settles(order):
    with pytest.raises(LoadstepError, match="never settles"):
        measure(*ringing(order, "rise"))


@pytest.mark.parametrize("order", ["rise", "fall"])
def test_falling_never_settles(order):
    result = measure(*ringing(order, "fall"))
    assert result.settle_fall_us is None
    assert "settle_fall_us" not in result.figures()
    assert result.settle_us == pytest.approx(1.0, rel=0.005)


# Edges and truncation

def test_truncated_after_rise_rise_first():
    time, vout, iout = record("rise")
    keep = time <= FIRST + EDGE + 0.5 * us
    with pytest.raises(LoadstepError, match="1 load edge "):
        measure(time[keep], vout[keep], iout[keep])


def test_truncated_after_rise_fall_first():
    time, vout, iout = record("fall")
    keep = time <= SECOND + EDGE + 0.5 * us
    with pytest.raises(LoadstepError, match="truncated.*after the last edge"):
        measure(time[keep], vout[keep], iout[keep])


def test_truncated_before_first_edge():
    time, vout, iout = record("rise")
    keep = time >= FIRST - 0.5 * us
    with pytest.raises(LoadstepError, match="truncated.*before the first edge"):
        measure(time[keep], vout[keep], iout[keep])


def test_short_flat_between_edges():
    time = np.arange(0, 10e-6, STEP)
    corners = [(0, I_LOW), (2 * us, I_LOW), (3 * us, I_HIGH), (3.5 * us, I_HIGH), (4.5 * us, I_LOW), (10 * us, I_LOW)]
    iout = np.interp(time, *zip(*corners))
    with pytest.raises(LoadstepError, match="truncated.*between the edges"):
        measure(time, np.full_like(time, V_LIGHT), iout)


def test_cut_inside_an_edge():
    time, vout, iout = record("rise")
    keep = time <= SECOND + 0.5 * EDGE
    with pytest.raises(LoadstepError, match="ends inside a load transition"):
        measure(time[keep], vout[keep], iout[keep])


def test_three_edges():
    time = np.arange(0, 30e-6, STEP)
    corners = [(0, I_LOW), (3 * us, I_LOW), (4 * us, I_HIGH), (12 * us, I_HIGH), (13 * us, I_LOW),
               (20 * us, I_LOW), (21 * us, I_HIGH), (30 * us, I_HIGH)]
    iout = np.interp(time, *zip(*corners))
    with pytest.raises(LoadstepError, match="3 load edges"):
        measure(time, np.full_like(time, V_LIGHT), iout)


def test_single_edge():
    time = np.arange(0, 10e-6, STEP)
    iout = np.interp(time, [0, 3 * us, 4 * us, 10 * us], [I_LOW, I_LOW, I_HIGH, I_HIGH])
    with pytest.raises(LoadstepError, match="1 load edge "):
        measure(time, np.full_like(time, V_LIGHT), iout)


@pytest.mark.parametrize("high", [I_LOW, I_LOW * 1.04], ids=["flat", "four-percent"])
def test_step_too_small(high):
    time, vout, _ = record("rise")
    iout = np.interp(time, [0, 3 * us, 4 * us, 12 * us, 13 * us, END], [I_LOW, I_LOW, high, high, I_LOW, I_LOW])
    with pytest.raises(LoadstepError, match="too small"):
        measure(time, vout, iout)


def test_negative_load_current():
    time, vout, iout = record("rise")
    with pytest.raises(LoadstepError, match="never positive"):
        measure(time, vout, -iout)


def test_glitch_without_a_step():
    time, vout, iout = record("rise")
    iout[(time > 1 * us) & (time < 1.2 * us)] = 0.5 * (I_LOW + I_HIGH)
    with pytest.raises(LoadstepError, match="returns without a full step"):
        measure(time, vout, iout)


def test_arrays_checked():
    time, vout, iout = record("rise")
    vout[100] = np.nan
    with pytest.raises(LoadstepError, match="vout is nan"):
        measure(time, vout, iout)
    time, vout, iout = record("rise")
    time[200] = time[199]
    with pytest.raises(LoadstepError, match="time does not increase"):
        measure(time, vout, iout)


# Record files

def test_read_record_round_trip(tmp_path):
    columns = record("rise")
    path = write_record(tmp_path / "loadstep.txt", columns)
    time, vout, iout = read_record(path)
    assert time.size == columns[0].size
    assert np.allclose(vout, columns[1], rtol=1e-8)
    assert measure(time, vout, iout).settle_us == pytest.approx(1.0, rel=0.005)


def test_columns_by_name(tmp_path):
    time, vout, iout = record("fall")
    path = write_record(tmp_path / "loadstep.txt", [time, iout, vout * 0, vout], ("time", "iout", "spare", "vout"))
    assert measure(*read_record(path)).undershoot_mv == pytest.approx(80.0, rel=0.01)


def small_record(tmp_path, text):
    path = tmp_path / "loadstep.txt"
    path.write_text(text)
    return path


HEADER = " time            vout            iout           \n"


@pytest.mark.parametrize("text, message", [
    pytest.param("", "empty", id="empty"),
    pytest.param(HEADER, "no rows", id="header-only"),
    pytest.param(" 0.0 1.2 5e-4\n 1e-9 1.2 5e-4\n", "no header line", id="no-header"),
    pytest.param(" time vout\n 0.0 1.2\n", "column iout is missing", id="two-columns"),
    pytest.param(" time vout ibad\n 0.0 1.2 5e-4\n", "column iout is missing", id="misnamed-column"),
    pytest.param(" time vout time iout\n 0.0 1.2 0.0 5e-4\n", "appears 2 times", id="repeated-scale"),
    pytest.param(HEADER + " 0.0 1.2 5e-4\n 1e-9 1.2\n", ":3: cannot parse the line", id="short-row"),
    pytest.param(HEADER + " 0.0 1.2 5e-4\n 1e-9 1.2x 5e-4\n", ":3: vout is not a number", id="garbled"),
    pytest.param(HEADER + " 0.0 1.2 5e-4\n 1e-9 nan 5e-4\n", ":3: vout is nan", id="nan"),
    pytest.param(HEADER + " 0.0 1.2 5e-4\n 1e-9 1.2 -inf\n", ":3: iout is -inf", id="infinite"),
    pytest.param(HEADER + " 0.0 1.2 5e-4\n 1e-9 1.2 5e-4\n 1e-9 1.2 5e-4\n", ":4: time does not increase",
                 id="repeated-time"),
    pytest.param(HEADER + " 0.0 1.2 5e-4\n 2e-9 1.2 5e-4\n 1e-9 1.2 5e-4\n", ":4: time does not increase",
                 id="time-backwards"),
])
def test_bad_files(tmp_path, text, message):
    with pytest.raises(LoadstepError, match=re.escape(message)):
        read_record(small_record(tmp_path, text))


def test_missing_file(tmp_path):
    with pytest.raises(LoadstepError, match="no such file"):
        read_record(tmp_path / "loadstep.txt")


# Command line

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"not a figure line: {line!r}"
        value = float(match.group(2))
        assert np.isfinite(value)
        found[match.group(1)] = value
    return found


def test_module_prints_figures(tmp_path, run_post):
    write_record(tmp_path / "loadstep.txt", record("rise"))
    run = run_post("nowcap.loadstep", tmp_path)
    assert run.returncode == 0, run.stderr
    found = figures(run.stdout)
    assert set(found) == {"undershoot_mv", "settle_us", "overshoot_fall_mv", "settle_fall_us"}
    assert found["undershoot_mv"] == pytest.approx(80.0, rel=0.01)
    assert found["settle_us"] == pytest.approx(1.0, rel=0.005)
    assert found["overshoot_fall_mv"] == pytest.approx(100.0, rel=0.01)
    assert found["settle_fall_us"] == pytest.approx(1.5, rel=0.005)
    assert run.stderr == ""


def test_module_without_signoff_dir(run_post):
    run = run_post("nowcap.loadstep", None)
    assert run.returncode == 1
    assert "SIGNOFF_DIR" in run.stderr
    assert run.stdout == ""


def test_module_without_record(tmp_path, run_post):
    run = run_post("nowcap.loadstep", tmp_path)
    assert run.returncode == 1
    assert "no such file" in run.stderr
    assert run.stdout == ""


def test_main_unsettled_rise(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "loadstep.txt", ringing("rise", "rise"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loadstep.main() == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "never settles" in err


@pytest.mark.parametrize("order, until", [("rise", "the end of the record"), ("fall", "the rising edge")])
def test_main_unsettled_fall(tmp_path, monkeypatch, capsys, order, until):
    write_record(tmp_path / "loadstep.txt", ringing(order, "fall"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loadstep.main() == 0
    out, err = capsys.readouterr()
    assert set(figures(out)) == {"undershoot_mv", "settle_us", "overshoot_fall_mv"}
    assert err == f"note: falling edge not settled by {until}\n"


# A record written by ngspice itself

DECK = """\
* loadstep record from a resistive source
vsupply supply 0 1.2
rsource supply out {resistance}
cout out 0 {capacitance}
vsense out sink 0
iload sink 0 pwl(0 0.5m 3u 0.5m 4u 5m 12u 5m 13u 0.5m 20u 0.5m)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 20u 0 5n
let vout = v(out)
let iout = i(vsense)
wrdata {record} vout iout
.endc
.end
"""


def test_ngspice_record(tmp_path):
    # ngspice must be installed, so a missing simulator fails here rather than skips.
    resistance, capacitance = 4.0, 1e-9
    deck = tmp_path / "loadstep.cir"
    deck.write_text(DECK.format(resistance=resistance, capacitance=capacitance, record="loadstep.txt"))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    header = (tmp_path / "loadstep.txt").read_text().splitlines()[0]
    assert header.split() == ["time", "vout", "iout"]

    result = measure(*read_record(tmp_path / "loadstep.txt"))
    assert result.rise_first
    assert result.undershoot_mv == pytest.approx(resistance * (I_HIGH - I_LOW) * 1e3, rel=0.01)
    assert result.overshoot_fall_mv == pytest.approx(resistance * (I_HIGH - I_LOW) * 1e3, rel=0.01)

    # The output follows the ramp a time constant late and enters the band part way up.
    lag = resistance * capacitance
    heavy = V_LIGHT - resistance * I_HIGH
    light = V_LIGHT - resistance * I_LOW
    current = (V_LIGHT - heavy * 1.01) / resistance
    rise = (current - I_LOW) / (I_HIGH - I_LOW) * EDGE - DETECT + lag
    current = (V_LIGHT - light * 0.99) / resistance
    fall = (I_HIGH - current) / (I_HIGH - I_LOW) * EDGE - DETECT + lag
    assert result.settle_us == pytest.approx(rise / us, rel=0.01)
    assert result.settle_fall_us == pytest.approx(fall / us, rel=0.01)
