import math
import shutil
import subprocess
from pathlib import Path

import pytest

from jacketcells.measure import lockin

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/lockin/synthetic.sp"


def run_deck(folder, **values):
    """Run the synthetic deck with some parameters changed and return its log."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    text = DECK.read_text().replace("../../../benches/lockin_reading.inc", str(ROOT / "benches/lockin_reading.inc"))
    for name, value in values.items():
        text = text.replace(f" {name}=", f" {name}={value} _old_{name}=", 1)
    deck = folder / "deck.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


@pytest.mark.parametrize("offset", ["2m", "-2m"])
@pytest.mark.parametrize("lag", [0, 60])
def test_known_gain_and_offset_come_back(tmp_path, offset, lag):
    log = run_deck(tmp_path, offset=offset, lag=lag)
    result = lockin.demodulate(lockin.parse(log))
    assert result["conv_gain"] == pytest.approx(2.5, rel=0.005)
    assert result["offset_mv"] == pytest.approx(float(offset[:-1]), abs=0.01)


def test_readings_in_either_order_agree(tmp_path):
    log = run_deck(tmp_path, lag=60)
    lines = [line for line in log.splitlines() if lockin.READING.match(line)]
    forward = lockin.demodulate(lockin.parse("\n".join(lines)))
    backward = lockin.demodulate(lockin.parse("\n".join(reversed(lines))))
    assert forward == backward


def test_a_net_that_the_deck_lacks_fails(tmp_path):
    text = DECK.read_text()
    assert "Ba outa 0" in text
    log = run_deck(tmp_path)
    (tmp_path / "missing.sp").write_text((tmp_path / "deck.sp").read_text().replace("Ba outa 0", "Ba outx 0"))
    done = subprocess.run(["ngspice", "-b", "missing.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert lockin.parse(log)
    with pytest.raises(lockin.ReadingError, match="d0"):
        lockin.parse(done.stdout + done.stderr)


def test_a_run_short_of_whole_periods_fails(tmp_path):
    log = run_deck(tmp_path, periods=15.5)
    with pytest.raises(lockin.ReadingError, match="whole LO periods"):
        lockin.parse(log)


def test_an_unparsed_reading_fails():
    with pytest.raises(lockin.ReadingError, match="line 1: d0 = '1.2.3' is not a number"):
        lockin.parse("d0 = 1.2.3\n")


def write_wave(path, amplitude, periods, drift=1e-3, points=4000):
    span = periods / lockin.BEAT
    rows = []
    for index in range(points + 1):
        time = 4e-6 + span * index / points
        value = 0.2 + drift * time + amplitude * math.cos(2 * math.pi * lockin.BEAT * time + 0.4)
        rows.append(f"{time:.12e} {value:.12e}")
    path.write_text("\n".join(rows) + "\n")


def test_beat_fit_returns_the_amplitude_under_a_drift(tmp_path):
    write_wave(tmp_path / "beat.txt", 2e-5, 2)
    assert lockin.beat(tmp_path / "beat.txt", start=4e-6) == pytest.approx(2e-5, rel=1e-6)


def test_beat_fit_needs_whole_periods(tmp_path):
    write_wave(tmp_path / "beat.txt", 2e-5, 1.5)
    with pytest.raises(lockin.ReadingError, match="not a whole number"):
        lockin.beat(tmp_path / "beat.txt", start=4e-6)


def test_beat_fit_refuses_a_garbled_line(tmp_path):
    write_wave(tmp_path / "beat.txt", 2e-5, 2)
    with (tmp_path / "beat.txt").open("a") as handle:
        handle.write("1.5e-5 nan-ish\n")
    with pytest.raises(lockin.ReadingError, match="does not parse"):
        lockin.beat(tmp_path / "beat.txt", start=4e-6)


def test_command_line_fails_on_a_missing_log(tmp_path, capsys):
    assert lockin.main(["gain", str(tmp_path / "run.log")]) == 1
    assert capsys.readouterr().err.startswith("lockin: ")


SOLUTION = ROOT / "tests/cases/lockin/solution.txt"


def test_a_solution_within_the_rails_passes():
    assert lockin.solutions(SOLUTION.read_text()) == 1
    assert lockin.solutions(SOLUTION.read_text() * 2) == 2


@pytest.mark.parametrize("value, passes", [("2.3", True), ("2.31", False), ("-0.5", True), ("-0.51", False),
                                           ("-13309.4", False)])
def test_a_node_just_past_a_rail_fails(value, passes):
    text = SOLUTION.read_text().replace("1.28314", value)
    if passes:
        assert lockin.solutions(text) == 1
    else:
        with pytest.raises(lockin.ReadingError, match=f"puts xdut.xfn.sa at {value} V, outside -0.5 to 2.3 V"):
            lockin.solutions(text)


def test_the_rail_follows_the_supply_node():
    text = SOLUTION.read_text().replace("1.8\n", "1.62\n", 1).replace("1.28314", "2.2")
    with pytest.raises(lockin.ReadingError, match="outside -0.5 to 2.12 V"):
        lockin.solutions(text)


@pytest.mark.parametrize("change, message", [
    (("Initial Transient Solution", "Initial Solution"), "no initial transient solution"),
    (("vdd        ", "vcc        "), "has no node vdd"),
    (("0.649863", "0.6498.63"), "line 11 of a solution does not parse"),
    (("outn       ", "outn 1     "), "line 15 of a solution does not parse"),
])
def test_a_garbled_or_missing_solution_fails(change, message):
    with pytest.raises(lockin.ReadingError, match=message):
        lockin.solutions(SOLUTION.read_text().replace(*change))


def test_the_synthetic_deck_solution_is_read(tmp_path):
    log = run_deck(tmp_path)
    assert lockin.solutions(log) == 4


FAST = {"d0": 4.0e-3, "d90": -1.0e-3, "d180": -6.0e-3, "d270": -1.0e-3,
        "a0": 2.0e-3, "a90": 2.0e-3, "a180": 2.0e-3, "a270": 2.0e-3}


@pytest.mark.parametrize("settled_v, difference", [(4.25e-3, 0.25e-3 / 2.5 * 1e3), (3.75e-3, -0.25e-3 / 2.5 * 1e3)])
def test_settled_output_against_the_fast_reading(settled_v, difference):
    values = {**FAST, "settled": settled_v, "early": settled_v - 0.1e-3}
    result = lockin.demodulate(values)
    assert result["conv_gain"] == pytest.approx(2.5)
    figures = lockin.settled(values, result)
    assert figures["difference_mv"] == pytest.approx(difference)
    assert figures["drift_mv"] == pytest.approx(0.1 / 2.5)


def test_a_settled_run_without_its_readings_fails():
    values = lockin.parse("\n".join(f"{name} = {value}" for name, value in {**FAST, "early": 1e-3}.items()))
    with pytest.raises(lockin.ReadingError, match="no reading settled"):
        lockin.settled(values, lockin.demodulate(values))


def test_a_retried_solution_is_left_out():
    good = SOLUTION.read_text()
    railed = good.replace("1.28314", "-13309.4")
    assert lockin.solutions(railed + "reading_retry = 0\n" + good) == 1
    with pytest.raises(lockin.ReadingError, match="puts xdut.xfn.sa at -13309.4 V"):
        lockin.solutions(railed + good)
    with pytest.raises(lockin.ReadingError, match="no initial transient solution"):
        lockin.solutions(railed + "reading_retry = 0\n")
