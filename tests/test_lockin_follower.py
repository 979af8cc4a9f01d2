"""Lock-in follower bench"""

import csv
import shutil
import subprocess
from pathlib import Path

import pytest

from jacketcells.studies.terms import project

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/follower"
REFUSED = "follower_error = no operating point leaves the output at its input"


def standin(folder, case, old=None, new=None):
    """A scratch project whose follower is a stand-in, fed by the committed bias, with one text of it replaced."""
    project(ROOT, folder)
    for path in (ROOT / "cells").glob("*.spice"):
        shutil.copy(path, folder / "cells" / path.name)
    text = (CASES / case).read_text()
    if old is not None:
        assert text.count(old) == 1, f"{case} has no single {old!r}"
        text = text.replace(old, new)
    (folder / "cells/lockin_filter.spice").write_text(text)
    return folder


def simulate(folder):
    """Run the follower bench once at tt and -40 C as sign-off does, and return the run's log and the figures read."""
    for tool in ("signoff", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    print("follower: signoff sim at tt, -40 C", flush=True)
    done = subprocess.run(["signoff", "sim", "signoff/lockin.toml", "follower", "--schematic", "--corner", "tt",
                           "--at", "temp=-40", "-j", "1", "--out", "out"],
                          cwd=folder, capture_output=True, text=True, timeout=120)
    print(done.stdout + done.stderr, end="", flush=True)
    logs = list((folder / "out/spec/follower").glob("*/run.log"))
    assert len(logs) == 1, f"expected one run log, found {logs}"
    with open(folder / "out/spec/values.csv", newline="") as table:
        figures = {row["row"]: float(row["value"]) for row in csv.DictReader(table)}
    return logs[0].read_text(), figures


@pytest.mark.parametrize("case, offset", [("plus.spice", 0.5), ("minus.spice", -0.5)])
def test_reads_the_offset_and_the_pole(tmp_path, case, offset):
    log, figures = simulate(standin(tmp_path / "project", case))
    assert "follower_retry" not in log

    # Check the sign and the size of the offset, and the cutoff of 1 Meg and 159.1549 pF
    print(f"follower: offset {figures['follower_offset_cold']:+.4f} mV, cutoff {figures['follower_cutoff']:.2f} Hz",
          flush=True)
    assert figures["follower_offset_cold"] == pytest.approx(offset, abs=1e-3)
    assert figures["follower_cutoff"] == pytest.approx(1000, rel=0.01)


@pytest.mark.parametrize("new, passes", [("90m", True), ("110m", False), ("-110m", False)])
def test_an_output_off_its_input_voids_the_run(tmp_path, new, passes):
    log, figures = simulate(standin(tmp_path / "project", "plus.spice", "0.5m", new))
    if passes:
        assert "follower_retry" not in log
        assert figures["follower_offset_cold"] == pytest.approx(90, abs=1e-3)
        assert figures["follower_cutoff"] == pytest.approx(1000, rel=0.01)
    else:
        assert log.count("follower_retry") == 3
        assert REFUSED in log
        assert figures == {}


def test_a_railed_output_voids_the_run(tmp_path):
    log, figures = simulate(standin(tmp_path / "project", "railed.spice"))
    assert log.count("follower_retry") == 3
    assert REFUSED in log
    assert figures == {}


def test_a_pole_past_the_sweep_gives_no_cutoff(tmp_path):
    # Move the pole to 159 kHz, past the sweep's end at 100 kHz
    log, figures = simulate(standin(tmp_path / "project", "plus.spice", "159.1549p", "1p"))
    assert "cutoff_hz when" in log and "failed" in log
    assert "follower_cutoff" not in figures
    assert figures["follower_offset_cold"] == pytest.approx(0.5, abs=1e-3)
