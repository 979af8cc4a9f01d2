import pytest

from jacketcells.kit import KitError
from jacketcells.layout.devices import RAIL_PITCH, Device, Row

STACK = [Device("SP1", "pfet_01v8", 1000, 8000, ("SU1", "VSS", "VDD", "VDD")),
         Device("SP2", "pfet_01v8", 1000, 8000, ("X", "VSS", "SU1", "VDD"))]


def row(devices=STACK, ring="n", bulk="VDD", ports=("X", "VSS", "VDD")):
    return Row("stack", "stack: test", "test", devices, ring, bulk, ports)


def test_each_port_has_a_rail_and_the_ring_is_the_bulk():
    cell = row().cell()
    print(f"stack: {cell.size[0] / 1000:g} x {cell.size[1] / 1000:g} um, pins {[pin.name for pin in cell.pins]}")
    assert sorted(pin.name for pin in cell.pins) == ["VDD", "VDD", "VSS", "X"]
    assert {pin.layer for pin in cell.pins if pin.name != "VDD"} == {"met2"}
    assert [pin.layer for pin in cell.pins if pin.name == "VDD"] == ["met2", "met1"]


def test_gates_run_up_and_sources_and_drains_run_down():
    cell = row().cell()
    rails = {pin.name: pin.rect for pin in cell.pins if pin.layer == "met2"}
    assert rails["VSS"].y1 > rails["X"].y1 and rails["VSS"].y1 > rails["VDD"].y1
    assert abs(rails["X"].y1 - rails["VDD"].y1) % RAIL_PITCH == 0


def test_internal_nets_are_not_pins():
    cell = row().cell()
    assert "SU1" not in {pin.name for pin in cell.pins}
    assert "XSP1 SU1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8" in cell.netlist


def test_a_net_that_is_both_drain_and_gate_gets_two_rails():
    devices = [Device("SS", "nfet_01v8", 10000, 500, ("X", "N2", "VSS", "VSS")),
               Device("SK", "nfet_01v8", 420, 2000, ("PG", "X", "VSS", "VSS"))]
    cell = row(devices, "p", "VSS", ("X", "N2", "PG", "VSS")).cell()
    assert [pin.name for pin in cell.pins].count("X") == 2


def test_a_tap_column_stands_between_neighbouring_devices():
    script = row().cell().script
    assert script.count("paint nsd") == 4 + 1


@pytest.mark.parametrize("arguments, message", [
    (dict(devices=[]), "at least one device"),
    (dict(ring="p"), "SP1 is not an n-type device, which ring p needs"),
    (dict(bulk="VSS"), "SP1 has its bulk on VDD, not on the ring's VSS"),
    (dict(ports=("X", "OUT")), "no device reaches port OUT"),
    (dict(ring="q"), "--ring: unknown ring type q"),
])
def test_a_bad_row_is_refused(arguments, message):
    with pytest.raises(KitError, match=message):
        row(**arguments)
