import csv
import os
import subprocess
import sys
from pathlib import Path

import pytest

from nowcap.gmid import COLUMNS

LENGTHS = (1.0, 2.0)
THRESHOLD = 0.4
GAIN = 100e-6


def square_law(vgs, length):
    overdrive = vgs - THRESHOLD
    return {
        "l_um": length,
        "vgs_v": vgs,
        "id_per_um_a": GAIN * overdrive**2,
        "gm_id_per_v": 2 / overdrive,
        "gm_gds": 50 * length,
        "cgg_per_um_f": 1e-15 * length,
        "vdsat_v": overdrive,
    }


def write_rows(path, rows, columns=COLUMNS):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([row[name] for name in columns])
    return path


@pytest.fixture
def square_law_table(tmp_path):
    # Square law from 50 mV overdrive up, so id_per_um = 4 * GAIN / (gm/ID)^2 exactly
    rows = []
    for length in LENGTHS:
        for step in range(136):
            rows.append(square_law(round(0.45 + 0.01 * step, 4), length))
    return write_rows(tmp_path / "nfet_01v8.csv", rows)


@pytest.fixture
def run_post():
    # a bench's post script as signoff starts it, with SIGNOFF_DIR set to folder or left out
    def run(module, folder):
        environment = dict(os.environ)
        environment.pop("SIGNOFF_DIR", None)
        if folder is not None:
            environment["SIGNOFF_DIR"] = str(folder)
        return subprocess.run([sys.executable, "-m", module], cwd=Path(__file__).resolve().parents[1],
                              env=environment, capture_output=True, text=True, timeout=120)
    return run
