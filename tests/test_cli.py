import pytest

from jacketcells import cli

COMMAND = "pair --dev nfet_01v8 --w 4 --l 0.5 --fingers 8 --pattern ABBA --dummies 2 --ring p".split()


def run(arguments):
    try:
        return cli.main(arguments)
    except SystemExit as stop:
        return stop.code


def test_command_as_typed_writes_the_views(tmp_path, capsys):
    assert run(COMMAND + ["--out", str(tmp_path)]) == 0
    assert len(list(tmp_path.iterdir())) == 3
    assert "done in" in capsys.readouterr().out


def test_two_rows_from_the_command_line(tmp_path):
    assert run(COMMAND + ["--rows", "2", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "pair_nfet_01v8_w4_l0p5_f8_abba_rows2_d2_rp.spice").is_file()


def test_two_widths_from_the_command_line(tmp_path):
    assert run(COMMAND + ["--w", "5", "2.5", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "pair_nfet_01v8_w5x2p5_l0p5_f8_abba_d2_rp.spice").is_file()


MIRROR = "mirror --dev pfet_01v8 --ratio 1:16 --l 4 --ring n".split()


def test_mirror_as_typed_writes_the_views(tmp_path, capsys):
    assert run(MIRROR + ["--out", str(tmp_path)]) == 0
    assert (tmp_path / "mirror_pfet_01v8_r1x16_w3_l4_d2_rn.spice").is_file()
    assert len(list(tmp_path.iterdir())) == 3
    assert "done in" in capsys.readouterr().out


def test_series_parallel_mirror_as_typed(tmp_path):
    command = "mirror --dev nfet_01v8 --ratio 1:49 --series 7 --l 16 --ring p".split()
    assert run(command + ["--out", str(tmp_path)]) == 0
    assert (tmp_path / "mirror_nfet_01v8_r1x49_s7_w3_l16_d2_rp.tcl").is_file()


CAPARRAY = "caparray --dev cap_mim_m3_1 --bits 8 --unit 4x4 --centroid".split()


def test_caparray_as_typed_writes_the_views(tmp_path):
    assert run(CAPARRAY + ["--out", str(tmp_path)]) == 0
    assert (tmp_path / "caparray_cap_mim_m3_1_b8_u4x4_cc.spice").is_file()
    assert len(list(tmp_path.iterdir())) == 3


BAD_PAIR = [
    (["--dev", "nfet_99v9"], "--dev"),
    (["--kit", "nokit"], "--kit"),
    (["--fingers", "3"], "--pattern"),
    (["--fingers", "0"], "--fingers"),
    (["--w", "0.3"], "--w"),
    (["--l", "0.1"], "--l"),
    (["--dummies", "-2"], "--dummies"),
    (["--ring", "q"], "--ring"),
    (["--rows", "3"], "--rows"),
    (["--rows", "2", "--fingers", "7", "--pattern", "AB"], "--rows"),
    (["--fingers", "two"], "--fingers"),
    (["--w", "wide"], "--w"),
    (["--w", "5", "0.4"], "--w"),
    (["--w", "5", "2.5", "4"], "--w"),
]
BAD_MIRROR = [
    (["--ratio", "1:0"], "--ratio"),
    (["--ratio", "0:1"], "--ratio"),
    (["--ratio", "one:two"], "--ratio"),
    (["--ratio", "2:5"], "--ratio"),
    (["--ratio", "1:64"], "--ratio"),
    (["--dev", "pfet_99v9"], "--dev"),
    (["--kit", "nokit"], "--kit"),
    (["--ring", "p"], "--ring"),
    (["--w", "1.2"], "--w"),
    (["--l", "0.1"], "--l"),
    (["--series", "3"], "--ratio"),
    (["--series", "1", "--ratio", "1:1"], "--series"),
    (["--series", "four"], "--series"),
    (["--series", "30", "--ratio", "900:1", "--dummies", "3"], "--series"),
]


BAD_CAPARRAY = [
    (["--unit", "1.5x4"], "--unit"),
    (["--unit", "big"], "--unit"),
    (["--bits", "0"], "--bits"),
    (["--bits", "eight"], "--bits"),
    (["--dev", "cap_mim_m9"], "--dev"),
    (["--kit", "nokit"], "--kit"),
]


@pytest.mark.parametrize("command, change, argument", [(COMMAND, *case) for case in BAD_PAIR]
                         + [(MIRROR, *case) for case in BAD_MIRROR]
                         + [(CAPARRAY, *case) for case in BAD_CAPARRAY])
def test_bad_input_gets_one_line_and_writes_nothing(tmp_path, capsys, command, change, argument):
    out = tmp_path / "views"
    assert run(command + change + ["--out", str(out)]) == 2
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and argument in error[0]
    assert not out.exists()
