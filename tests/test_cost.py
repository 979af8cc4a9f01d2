from pathlib import Path

import pytest

from jacketcells.blocks import lockin, sizing
from jacketcells.kit import KitError
from jacketcells.studies import cost

ROOT = Path(__file__).resolve().parents[1]
CELLS = """* two cells
.subckt unit A B VDD
* tails
XUA A PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=5 mult=3 m=3
XSK A B VDD VDD sky130_fd_pr__nfet_01v8 w=0.42 l=2
XN A B VDD VDD mirror_nfet_01v8_r1x1_w4_l8_d2_rp
.ends unit
.subckt top A B VDD
XT A B VDD unit
.ends top
"""


def test_a_grouped_device_becomes_one_instance_a_finger():
    print("cost: unrolling a two-cell text")
    lines = cost.unrolled(CELLS).splitlines()
    original = CELLS.splitlines()
    assert lines[3:6] == [f"XUA_{index} A PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=5" for index in (1, 2, 3)]
    assert lines[:3] == original[:3]
    assert lines[6:] == original[4:]


@pytest.mark.parametrize("parameters, message", [
    ("mult=0 m=0", "cell unit, instance XUA: m=0 is not a whole number of 1 or more"),
    ("mult=2 m=two", "cell unit, instance XUA: m=two is not a whole number of 1 or more"),
    ("mult=3 m=2", "cell unit, instance XUA: m=2 and mult=3 differ"),
])
def test_a_garbled_finger_count_fails(parameters, message):
    print(f"cost: refusing {parameters}")
    with pytest.raises(KitError, match=f"^{message}$"):
        cost.unrolled(CELLS.replace("mult=3 m=3", parameters))


def test_the_committed_lockin_keeps_its_device_count():
    cells = lockin.cells(ROOT / "designs/lockin.toml")
    fingers = {name: cost.unrolled(text) for name, text in cells.items()}
    grouped = sizing.devices(cells, lockin.NAME)
    print(f"cost: {grouped} devices in the committed lock-in")
    assert sizing.devices(fingers, lockin.NAME) == grouped


def test_a_missing_extraction_fails(tmp_path, capsys):
    print("cost: running the mirror part without its RC netlist")
    missing = tmp_path / "missing.spice"
    assert cost.main(["--part", "mirror", "--extracted", str(missing), "--out", str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err
    assert error == f"cost: {missing}: no such file; run signoff run signoff/prims.toml first\n"


@pytest.mark.parametrize("log, message", [
    ("iout_avg = -4.06e-09\n", None),
    ("no measure here\n", "run.log: no iout_avg line"),
    ("iout_avg = 4.0x-09\n", "run.log: iout_avg = '4.0x-09' is not a number"),
    ("iout_avg = nan\n", "run.log: iout_avg = nan is not finite"),
])
def test_the_mirror_reading_refuses_a_missing_or_garbled_average(log, message):
    print(f"cost: reading {log.strip()!r}")
    if message is None:
        assert cost.mirror_reading(log, "run.log") == "output 4.06 nA"
        return
    with pytest.raises(KitError, match=f"^{message}$"):
        cost.mirror_reading(log, "run.log")
