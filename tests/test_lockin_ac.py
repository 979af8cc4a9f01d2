"""Lock-in cutoff bench"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from jacketcells.studies.terms import project

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/lockin"
CUTOFF = re.compile(r"^f3db_hz\s*=\s*(\S+)\s*$", re.M)
REFUSED = "ac_error = no operating point leaves both followers at their inputs"


def simulate(folder, corner="ff", temp=-40):
    """Run the cutoff bench once in a scratch project as sign-off does, and return the exit code and the run's log."""
    for tool in ("signoff", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    print(f"ac: signoff sim at {corner}, {temp} C", flush=True)
    done = subprocess.run(["signoff", "sim", "signoff/lockin.toml", "ac", "--schematic", "--corner", corner,
                           "--at", f"temp={temp}", "-j", "1", "--out", "out"],
                          cwd=folder, capture_output=True, text=True, timeout=300)
    print(done.stdout + done.stderr, end="", flush=True)
    log = folder / f"out/spec/ac/{corner}_temp_{float(temp)}/run.log"
    assert log.is_file(), f"{log}: no such file"
    return done.returncode, log.read_text()


def standin(folder, line, shift):
    """A scratch project whose lock-in is the behavioural stand-in, with one follower's offset changed."""
    project(ROOT, folder)
    text = (CASES / "standin_ac.spice").read_text()
    assert text.count(line) == 1, f"the stand-in has no single {line!r}"
    (folder / "cells/lockin.spice").write_text(text.replace(line, line.replace("0.05", f"({shift})")))
    return folder


def test_short_bias_resistor_gives_a_cutoff_at_ff_and_cold(tmp_path):
    folder = project(ROOT, tmp_path / "project")

    # Build the case's netlists into the scratch project
    case = CASES / "short_bias.toml"
    print(f"ac: building {case.name}", flush=True)
    built = subprocess.run([sys.executable, "-m", "jacketcells.blocks.lockin", str(case), "--out", str(folder / "cells")],
                           cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert built.returncode == 0, built.stdout + built.stderr

    # Read the cutoff
    code, log = simulate(folder)
    assert code == 0, log
    assert "ac_error" not in log
    match = CUTOFF.search(log)
    assert match, f"no f3db_hz line in\n{log}"
    cutoff = float(match.group(1))
    print(f"ac: cutoff {cutoff:.1f} Hz after {log.count('ac_retry')} retries", flush=True)

    # The committed design gives 1277 Hz here, 5.4% lower, so 2% keeps the two apart. The extracted
    # bias gives 0.1% less than the schematic.
    assert cutoff == pytest.approx(1350, rel=0.02)


@pytest.mark.parametrize("line, shift, passes", [
    ("v(outa) + 0.05", 0.09, True),
    ("v(outa) + 0.05", 0.11, False),
    ("v(outb) + 0.05", -0.11, False),
])
def test_a_follower_off_its_input_voids_the_run(tmp_path, line, shift, passes):
    folder = standin(tmp_path / "project", line, shift)
    code, log = simulate(folder)
    if passes:
        assert code == 0, log
        assert "ac_retry" not in log
        match = CUTOFF.search(log)
        assert match, f"no f3db_hz line in\n{log}"
        assert float(match.group(1)) == pytest.approx(1000, rel=0.005)
    else:
        assert code != 0
        assert log.count("ac_retry") == 3
        assert REFUSED in log
        assert not CUTOFF.search(log)
