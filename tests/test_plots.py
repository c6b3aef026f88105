import numpy as np
import pytest
from matplotlib.image import imread

from nowcap import plots
from nowcap.plots import CORNERS, MARGIN_LOADS, CurveError, make_plots, read_margins, read_wrdata

FREQUENCY = np.logspace(0, 9, 91)
TIME = np.linspace(0, 45e-6, 451)


def write_columns(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


@pytest.fixture
def runs(tmp_path):
    """A run folder per corner and load, shaped as the sign-off leaves them."""
    runs = tmp_path / "spec"
    for corner in CORNERS:
        folder = runs / "model" / f"{corner}_iload_0.01"
        folder.mkdir(parents=True)
        psrr = 40 - 10 * np.log10(1 + (FREQUENCY / 1e5) ** 2)
        lines = ["frequency_hz,transistor_psrr_db,model_psrr_db"]
        lines += [f"{f:.6e},{p:.4f},{p + 1:.4f}" for f, p in zip(FREQUENCY, psrr)]
        (folder / "psrr_curves.csv").write_text("\n".join(lines) + "\n")

        ramp = np.minimum(TIME / 10e-6, 1)
        for load in ("0.0005", "0.01"):
            write_columns(runs / "loop" / f"{corner}_iload_{load}" / "loop_curve.txt",
                          ("frequency", "gain_db", "phase_deg"),
                          (FREQUENCY, 100 - 20 * np.log10(FREQUENCY), np.full_like(FREQUENCY, -90.0)))
            write_columns(runs / "startup" / f"{corner}_iload_{load}" / "startup_curve.txt",
                          ("time", "v(vin)", "v(vout)"), (TIME, 1.8 * ramp, 1.2 * ramp))

        step = np.interp(TIME, [0, 5e-6, 6e-6, 25e-6, 26e-6, 45e-6], [0.5e-3, 0.5e-3, 5e-3, 5e-3, 0.5e-3, 0.5e-3])
        write_columns(runs / "loadstep" / corner / "loadstep.txt", ("time", "vout", "iout"),
                      (TIME, 1.2 - 4 * step, step))

        trim = runs / "trim" / corner
        trim.mkdir(parents=True)
        lines = [f"trim_code {code} offset_uv {2700 * code} drift_uv 0" for code in range(-16, 16)]
        (trim / "run.log").write_text("\n".join(lines) + "\n")
    return runs


def test_all_figures(runs, tmp_path):
    written = make_plots(runs, tmp_path / "doc")
    assert [path.name for path in written] == [f"datasheet_{name}.png" for name in plots.SIGNOFF_PLOTS]
    for path in written:
        assert path.stat().st_size < 100_000
        assert imread(path).shape[:2] == (350, 600)


@pytest.mark.parametrize("name, path", [
    ("psrr", "model/slow_iload_0.01/psrr_curves.csv"),
    ("loop", "loop/fast_iload_0.0005/loop_curve.txt"),
    ("loadstep", "loadstep/tt/loadstep.txt"),
    ("startup", "startup/tt_iload_0.01/startup_curve.txt"),
    ("trim", "trim/fast/run.log"),
])
@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_bad_run_file(runs, tmp_path, capsys, name, path, damage):
    target = runs / path
    if damage == "missing":
        target.unlink()
    else:
        text = target.read_text().splitlines()
        text[5] = text[5].replace("e", "x", 1)
        target.write_text("\n".join(text) + "\n")
    code = plots.main(["--runs", str(runs), "--out", str(tmp_path / "doc"), name])
    assert code == 1
    assert str(target) in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("text", ["", "frequency gain_db\n1 2\n2 3\n", "frequency gain_db phase_deg\n1 2 3\n2 3\n",
                                  "frequency gain_db phase_deg\n2 2 3\n1 3 4\n"],
                         ids=["empty", "no-phase", "short-row", "decreasing"])
def test_wrdata_checks(tmp_path, text):
    path = tmp_path / "loop_curve.txt"
    path.write_text(text)
    with pytest.raises(CurveError, match="loop_curve.txt"):
        read_wrdata(path, ("frequency", "gain_db", "phase_deg"))


def write_margins(path, rows):
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},{unit},extracted" for row, where, value, unit in rows]
    path.write_text("\n".join(lines) + "\n")


def margin_rows(corner, phase=lambda load: 60 + 100 * load, gain=lambda load: 8 + 1000 * load):
    """Phase and gain margin rows at every load of the sweep, heaviest first as the sign-off lists them."""
    rows = []
    for load in reversed(MARGIN_LOADS):
        rows.append(("phase_margin", f"{corner} iload={load}", phase(float(load)), "deg"))
        rows.append(("gain_margin", f"{corner} iload={load}", gain(float(load)), "dB"))
        rows.append(("light_load_pm", f"{corner} iload={load}", 0.0, "deg"))
    return rows


def test_margins_known_values(tmp_path):
    path = tmp_path / "tt.csv"
    write_margins(path, margin_rows("tt"))
    margins = read_margins(path)
    assert list(margins["load"]) == sorted(float(load) for load in MARGIN_LOADS)
    assert margins["phase_margin"][0] == pytest.approx(60)
    assert margins["phase_margin"][-1] == pytest.approx(61)
    assert margins["gain_margin"][-1] == pytest.approx(18)
    assert margins["gain_margin"][list(margins["load"]).index(0.0001)] == pytest.approx(8.1)


def test_margins_figure(tmp_path):
    for corner in CORNERS:
        write_margins(tmp_path / f"{corner}.csv", margin_rows(corner))
    code = plots.main(["--runs", str(tmp_path), "--out", str(tmp_path / "doc"), "margins"])
    assert code == 0
    assert imread(tmp_path / "doc" / "datasheet_margins.png").shape[:2] == (350, 600)


@pytest.mark.parametrize("damage", ["missing-load", "garbled", "no-file"])
def test_margins_bad_file(tmp_path, damage):
    path = tmp_path / "slow.csv"
    rows = margin_rows("slow")
    if damage == "missing-load":
        rows = [row for row in rows if not row[1].endswith("iload=0.0002")]
    elif damage == "garbled":
        rows[0] = ("phase_margin", "slow iload=0.01", "sixty", "deg")
    if damage != "no-file":
        write_margins(path, rows)
    with pytest.raises(CurveError, match="slow.csv"):
        read_margins(path)


def test_trim_known_values(runs):
    curve = plots.read_trim(runs / "trim" / "tt" / "run.log")
    assert curve["code"][0] == -16 and curve["code"][-1] == 15
    assert curve["vout"][0] == pytest.approx(1.2 - 16 * 2.7e-3)
    assert curve["vout"][-1] == pytest.approx(1.2 + 15 * 2.7e-3)
