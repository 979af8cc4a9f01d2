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


@pytest.mark.parametrize("fgain", [0.98, 1.01])
def test_a_follower_gain_off_unity_is_carried_to_the_output(tmp_path, fgain):
    # The output at each phase is fgain times the mixer output plus the followers' offset, so the
    # gain is fgain times the mixer's and the offset is the output's over that gain
    log = run_deck(tmp_path, offset="2m", lag=60, fgain=fgain)
    result = lockin.demodulate(lockin.parse(log))
    output_offset = fgain * (2.5 * 2e-3 - 0.3e-3) + 0.3e-3
    assert result["conv_gain"] == pytest.approx(2.5 * fgain, rel=0.005)
    assert result["offset_mv"] == pytest.approx(output_offset / (2.5 * fgain) * 1e3, abs=0.01)
    assert f"follower_gain_a = {fgain:g}" in log


@pytest.mark.parametrize("fgain, passes", [(0.81, True), (0.79, False), (1.19, True), (1.21, False)])
def test_a_follower_gain_far_from_one_is_solved_again_and_then_fails(tmp_path, fgain, passes):
    log = run_deck(tmp_path, fgain=fgain)
    if passes:
        assert lockin.parse(log)
        assert "reading_retry" not in log
    else:
        assert log.count("reading_retry") == 3
        with pytest.raises(lockin.ReadingError, match="no operating point leaves both followers at their inputs"):
            lockin.parse(log)


@pytest.mark.parametrize("resistance, passes", [("1.1k", True), ("0.9k", False), ("10", False)])
def test_a_probe_that_cannot_move_the_mixer_output_fails(tmp_path, resistance, passes):
    # The 1 nA probe must move each mixer output by 1 uV or more, so 1 kohm is the limit
    log = run_deck(tmp_path)
    assert lockin.parse(log)
    text = (tmp_path / "deck.sp").read_text().replace("Ra source_a outa 100k", f"Ra source_a outa {resistance}")
    (tmp_path / "stiff.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "stiff.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    if passes:
        assert lockin.parse(done.stdout + done.stderr)
    else:
        with pytest.raises(lockin.ReadingError, match="the probe moved a mixer output by under 1 uV"):
            lockin.parse(done.stdout + done.stderr)


# Relative third harmonic of a diode's log voltage for 10 nA of modulation on 99 nA
DEPTH = 10 / 99
RATIO = (1 - math.sqrt(1 - DEPTH ** 2)) / DEPTH
THIRD = RATIO ** 2 / 3


@pytest.mark.parametrize("level", [1, 10])
def test_a_third_harmonic_folds_into_the_offset(tmp_path, level):
    # Three phases 120 degrees apart see the third harmonic at one LO phase, so it adds a third of
    # its amplitude to the offset at the input, where four phases would cancel it
    amplitude = 2.6e-3
    results = []
    for third in (0, level * THIRD):
        folder = tmp_path / f"third_{third:g}"
        folder.mkdir()
        log = run_deck(folder, offset="2m", lag=55, amp=amplitude, third=third)
        results.append(lockin.demodulate(lockin.parse(log)))
    error_mv = results[1]["offset_mv"] - results[0]["offset_mv"]
    assert abs(error_mv) == pytest.approx(level * THIRD * amplitude / 3 * 1e3, rel=0.02, abs=0.1e-3)
    assert results[1]["conv_gain"] == pytest.approx(results[0]["conv_gain"], rel=1e-4)
    if level == 1:
        assert abs(error_mv) < 0.02


def test_readings_in_either_order_agree(tmp_path):
    log = run_deck(tmp_path, lag=60)
    lines = [line for line in log.splitlines() if lockin.READING.match(line)]
    forward = lockin.demodulate(lockin.parse("\n".join(lines)))
    backward = lockin.demodulate(lockin.parse("\n".join(reversed(lines))))
    assert forward == backward


def test_a_net_that_the_deck_lacks_fails(tmp_path):
    text = DECK.read_text()
    assert "Ra source_a outa 100k" in text
    log = run_deck(tmp_path)
    (tmp_path / "missing.sp").write_text((tmp_path / "deck.sp").read_text().replace("Ra source_a outa 100k", "Ra source_a outx 100k"))
    done = subprocess.run(["ngspice", "-b", "missing.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert lockin.parse(log)
    assert "d0 = " not in done.stdout
    with pytest.raises(lockin.ReadingError):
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
    assert lockin.solutions(log) == 1


FAST = {"d0": 4.0e-3, "d90": -1.0e-3, "d180": -6.0e-3, "d270": -1.0e-3, "amplitude": 2.0e-3}


def three_phases(gain, offset, angle, amplitude=2.0e-3):
    return {**{f"d{phase}": offset * gain + gain * amplitude * math.cos(math.radians(phase - angle))
               for phase in (0, 120, 240)}, "amplitude": amplitude}


def test_four_phases_give_the_differences_of_opposite_phases():
    result = lockin.demodulate(FAST)
    assert result["conv_gain"] == pytest.approx((4.0e-3 + 6.0e-3) / 2 / 2.0e-3)
    assert result["offset_mv"] == pytest.approx(-1.0e-3 / 2.5 * 1e3)
    assert result["phase_deg"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("angle", [55.0, -125.0])
def test_three_phases_return_gain_offset_and_phase_in_either_order(angle):
    values = three_phases(4.9, 0.6e-3, angle)
    forward = lockin.demodulate(values)
    backward = lockin.demodulate(dict(reversed(list(values.items()))))
    assert forward == backward
    assert forward["conv_gain"] == pytest.approx(4.9)
    assert forward["offset_mv"] == pytest.approx(0.6)
    assert forward["phase_deg"] == pytest.approx(angle)


@pytest.mark.parametrize("names, message", [
    (("d0", "d120"), "found 2 phases"),
    (("d0", "d100", "d240"), "phases 0, 100, 240 are not spaced equally from 0"),
    (("d90", "d210", "d330"), "phases 90, 210, 330 are not spaced equally from 0"),
])
def test_phases_that_are_too_few_or_unequal_fail(names, message):
    text = "\n".join(f"{name} = 1e-3" for name in names) + "\namplitude = 2e-3\n"
    with pytest.raises(lockin.ReadingError, match=message):
        lockin.parse(text)


def test_a_reading_without_its_amplitude_fails():
    with pytest.raises(lockin.ReadingError, match="no reading amplitude"):
        lockin.parse("d0 = 1e-3\nd120 = 2e-3\nd240 = 3e-3\n")
    with pytest.raises(lockin.ReadingError, match="no reading amplitude"):
        lockin.demodulate({"d0": 1e-3, "d120": 2e-3, "d240": 3e-3})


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
    assert lockin.solutions(railed + "reading_retry = 1\n" + good) == 1
    with pytest.raises(lockin.ReadingError, match="puts xdut.xfn.sa at -13309.4 V"):
        lockin.solutions(railed + good)
    with pytest.raises(lockin.ReadingError, match="no initial transient solution"):
        lockin.solutions(railed + "reading_retry = 1\n")
