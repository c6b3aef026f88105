import numpy as np
import pytest
from matplotlib.image import imread

from nowcap import plots
from nowcap.plots import CORNERS, CurveError, make_plots, read_wrdata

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
    return runs


def test_all_figures(runs, tmp_path):
    written = make_plots(runs, tmp_path / "doc")
    assert [path.name for path in written] == [f"datasheet_{name}.png" for name in plots.PLOTS]
    for path in written:
        assert path.stat().st_size < 100_000
        assert imread(path).shape[:2] == (350, 600)


@pytest.mark.parametrize("name, path", [
    ("psrr", "model/slow_iload_0.01/psrr_curves.csv"),
    ("loop", "loop/fast_iload_0.0005/loop_curve.txt"),
    ("loadstep", "loadstep/tt/loadstep.txt"),
    ("startup", "startup/tt_iload_0.01/startup_curve.txt"),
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
