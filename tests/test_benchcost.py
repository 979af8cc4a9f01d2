import pytest

from jacketcells.kit import KitError
from jacketcells.studies import benchcost

DECK = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"


def run_folder(root, bench, folders, deck=DECK):
    """A signoff run folder with bench's run folders, each holding deck."""
    (root / "spice").mkdir(parents=True, exist_ok=True)
    (root / "spice/.spiceinit").write_text("set num_threads=1\n")
    for name in folders:
        folder = root / "spec" / bench / name
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(deck)
        (folder / "cells.spice").write_text("")
    return root


def test_a_nominal_run_and_a_first_sample_are_both_found_and_timed(tmp_path):
    run = run_folder(tmp_path / "run", "ac", ["tt_temp_-40", "tt_temp_85"])
    run_folder(run, "offset", ["tt_temp_-40_sample_1", "tt_temp_-40_sample_2", "ff_temp_85_sample_1"])
    for bench, runs in (("ac", 2), ("offset", 3)):
        seconds, counted, netlist = benchcost.cost(run, bench, "tt_temp_-40", tmp_path / "out", 1)
        print(f"{bench}: {seconds:.3f} s, {counted} runs, {netlist}")
        assert seconds > 0 and counted == runs and netlist == "RC"


def test_a_bench_on_the_wrapper_cell_is_named_merged(tmp_path):
    deck = DECK.replace("R2 b 0 1k", ".include cells.spice\nXdut b 0 lockin_mc")
    run = run_folder(tmp_path / "run", "gain", ["tt_temp_-40"], deck)
    (run / "spec/gain/tt_temp_-40/cells.spice").write_text(".subckt lockin_mc p n\nR1 p n 1k\n.ends lockin_mc\n")
    seconds, runs, netlist = benchcost.cost(run, "gain", "tt_temp_-40", tmp_path / "out", 1)
    print(f"gain: {seconds:.3f} s on the {netlist} netlist")
    assert (runs, netlist) == (1, "merged")


def test_a_missing_point_file_or_failed_run_is_refused(tmp_path):
    run = run_folder(tmp_path / "run", "ac", ["tt_temp_85"])
    with pytest.raises(KitError, match="no run at tt_temp_-40"):
        benchcost.cost(run, "ac", "tt_temp_-40", tmp_path / "out", 1)
    (run / "spice/.spiceinit").unlink()
    with pytest.raises(KitError, match=".spiceinit: no such file"):
        benchcost.cost(run, "ac", "tt_temp_85", tmp_path / "out", 1)
    broken = run_folder(tmp_path / "broken", "ac", ["tt_temp_85"], DECK.replace("R2 b 0 1k", "R2 b 0 1k\n.include missing.spice"))
    with pytest.raises(KitError):
        benchcost.cost(broken, "ac", "tt_temp_85", tmp_path / "out", 1)


def test_the_command_refuses_a_bad_point_option(tmp_path, capsys):
    with pytest.raises(SystemExit):
        benchcost.main([str(tmp_path), "ac", "--at", "ac"])
    assert "give BENCH=POINT" in capsys.readouterr().err
