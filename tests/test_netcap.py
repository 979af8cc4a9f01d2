import re
import subprocess
import sys
from pathlib import Path

import pytest

from jacketcells.measure import netcap

SMALL = Path(__file__).parent / "cases" / "netcap" / "small.spice"

# Sums of small.spice in fF. A: Cw0 2.5 + Cw1 1.5 + Cw2 0.75 + Cw5 0.5. B: Cw2 0.75 + Cw4 3.25 + Cw5 0.5
# + Cw8 2 x 0.25. VSS: Cw0 2.5 + Cw1 1.5 + Cw4 3.25 + Cw7 2 + Cw8 0.5. Cw3 and Cw6 join pieces of one net.
SMALL_NETS = {"A": 5.25, "B": 5.0, "VSS": 9.75}
SMALL_COUPLING = {("A", "B"): 1.25, ("A", "VSS"): 4.0, ("B", "VSS"): 3.75}
SMALL_TOTAL = 16.0


def run(*args):
    return subprocess.run([sys.executable, "-m", "jacketcells.measure.netcap", *map(str, args)],
                          capture_output=True, text=True)


def printed(stdout):
    return {name: float(number) for name, number in re.findall(r"^(.+?) = (\S+) fF$", stdout, re.M)}


def write(folder, *capacitors):
    path = folder / "case.spice"
    path.write_text("\n".join(["* case", ".subckt case A VSS", *capacitors, ".ends case", ""]))
    return path


def test_small_case_gives_the_hand_sums():
    print("netcap test: small.spice, every net, pair and the total")
    reading = netcap.measure(SMALL, ["A", "B", "VSS"])
    assert reading.nets == pytest.approx(SMALL_NETS)
    assert reading.coupling == pytest.approx(SMALL_COUPLING)
    assert reading.total == pytest.approx(SMALL_TOTAL) and reading.count == 9


@pytest.mark.parametrize("line", ["C1 A VSS 1.5f", "C1 VSS A 1.5f", "C1 A__x VSS 1.5f", "C1 VSS A__x 1.5f"])
def test_either_terminal_order_counts(tmp_path, line):
    print(f"netcap test: {line}")
    assert netcap.capacitances(write(tmp_path, line), ["A", "VSS"]) == pytest.approx({"A": 1.5, "VSS": 1.5})


@pytest.mark.parametrize("order", [["A", "B", "VSS"], ["VSS", "B", "A"], ["B", "VSS", "A"]])
def test_command_line_order_keeps_each_value(order):
    print(f"netcap test: command line {' '.join(order)}")
    done = run(SMALL, *order)
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    assert [values[net] for net in order] == pytest.approx([SMALL_NETS[net] for net in order])
    assert values["total"] == pytest.approx(SMALL_TOTAL)
    assert values[f"{order[0]} to {order[1]}"] == pytest.approx(
        SMALL_COUPLING.get((order[0], order[1])) or SMALL_COUPLING[(order[1], order[0])])


def test_piece_to_piece_counts_in_the_total_only(tmp_path):
    print("netcap test: a capacitor between two pieces of A")
    path = write(tmp_path, "C1 A__a_1_2t0 A__a_1_2n3 4f", "C2 A VSS 1f")
    reading = netcap.measure(path, ["A"])
    assert reading.nets == pytest.approx({"A": 1.0}) and reading.total == pytest.approx(5.0)


def test_a_longer_net_name_is_not_a_piece():
    print("netcap test: AB is no piece of A")
    assert netcap.capacitances(SMALL, ["AB", "A"]) == pytest.approx({"AB": 2.0, "A": 5.25})


def test_hierarchical_name_is_read_as_extracted(tmp_path):
    print("netcap test: x1/n is found as x1_n")
    path = write(tmp_path, "C1 x1_n__label0xn2 VSS 2f")
    assert netcap.capacitances(path, ["x1/n"]) == pytest.approx({"x1/n": 2.0})


@pytest.mark.parametrize("net", ["C", "a_", "A_", "VS"])
def test_a_net_missing_from_the_netlist_fails(net):
    print(f"netcap test: missing net {net}")
    done = run(SMALL, "A", net)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.strip().count("\n") == 0 and f"no net or piece named {net}" in done.stderr


@pytest.mark.parametrize("line", ["C1 A VSS 1.5x", "C1 A VSS 1.2.3f", "C1 A VSS f", "C1 A VSS", "C1 A VSS 1f cmodel",
                                  "C1 A VSS 1f l=2"])
def test_a_garbled_capacitor_fails(tmp_path, line):
    print(f"netcap test: garbled line {line}")
    done = run(write(tmp_path, "C0 A VSS 1f", line), "A")
    assert done.returncode == 1 and done.stdout == "" and "cannot read" in done.stderr


@pytest.mark.parametrize("case", ["missing", "folder", "empty", "no capacitor", "not flat"])
def test_unusable_netlist_fails(tmp_path, case):
    print(f"netcap test: {case} netlist")
    path = tmp_path / "case.spice"
    if case == "folder":
        path.mkdir()
    elif case == "empty":
        path.write_text("")
    elif case == "no capacitor":
        path.write_text(".subckt case A VSS\nRw0 A A__n1 5\n.ends case\n")
    elif case == "not flat":
        path.write_text(".subckt inner A VSS\nC0 A VSS 1f\n.ends inner\n.subckt case A VSS\nC1 A VSS 1f\n.ends case\n")
    done = run(path, "A")
    assert done.returncode == 1 and done.stdout == "" and done.stderr.startswith("netcap: ")
    with pytest.raises(netcap.NetlistError):
        netcap.capacitances(path, ["A"])


def test_a_net_with_pieces_but_no_capacitor_reads_zero_with_a_note(tmp_path):
    print("netcap test: a net with no capacitor")
    path = tmp_path / "case.spice"
    path.write_text(".subckt case A B VSS\nRw0 B B__n1 5\nC0 A VSS 1f\n.ends case\n")
    done = run(path, "A", "B")
    assert done.returncode == 0 and printed(done.stdout)["B"] == 0 and "B is in the netlist" in done.stderr
