# Tests of the SPICE netlist reader

import pytest

from oratank.netlist import (Device, NetlistError, calls, definitions, flatten, nets_named, owner, parse, read_lines,
                             reached)

CELLS = """* two levels and a kit device
.subckt inner a b
XM1 a b 0 0 sg13_lv_nmos w=1u
+ l=0.13u
R1 a mid 1k ; a comment
C1 mid b 1p
.ends inner
.subckt outer p q
xi1 p q inner
xi2 q p inner
.ends outer
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_read_lines_joins_continuations_and_follows_includes(tmp_path):
    write(tmp_path, "cells.spice", CELLS)
    deck = write(tmp_path, "deck.sp", "* deck\n.include cells.spice\nX1 n1 n2 outer\n.end\n")
    lines = read_lines(deck)
    print(f"{len(lines)} lines read")
    assert ["xm1", "a", "b", "0", "0", "sg13_lv_nmos", "w=1u", "l=0.13u"] in [line.split() for line in lines]
    assert "r1 a mid 1k" in lines
    assert lines[-2:] == ["x1 n1 n2 outer", ".end"]


def test_read_lines_keeps_the_case_of_an_included_path(tmp_path):
    folder = tmp_path / "Run"
    folder.mkdir()
    write(folder, "Cells.spice", CELLS)
    deck = write(tmp_path, "deck.sp", f"* deck\n.INCLUDE {folder}/Cells.spice\n")
    assert definitions(read_lines(deck), "outer") == 1


def test_read_lines_fails_on_a_missing_include(tmp_path):
    deck = write(tmp_path, "deck.sp", "* deck\n.include none.spice\n")
    with pytest.raises(NetlistError):
        read_lines(deck)


def test_flatten_gives_paths_and_top_level_nets(tmp_path):
    lines = read_lines(write(tmp_path, "deck.sp", "* deck\n" + CELLS + "X1 n1 n2 outer\n"))
    devices = {device.path: device for device in flatten(lines)}
    print(sorted(devices))
    assert devices["x1.xi1.xm1"] == Device("x1.xi1.xm1", "sg13_lv_nmos", ("n1", "n2", "0", "0"))
    assert devices["x1.xi2.r1"].nets == ("n2", "x1.xi2.mid")
    assert devices["x1.xi2.c1"].cell == "c"
    assert [device.path for device in flatten(lines, stop=("outer",))] == ["x1"]


def test_definitions_and_calls(tmp_path):
    lines = read_lines(write(tmp_path, "deck.sp", "* deck\n" + CELLS + CELLS))
    assert definitions(lines, "outer") == 2
    assert definitions(lines, "missing") == 0
    assert calls(lines, "outer") == {"inner"}
    assert calls(lines, "inner") == {"sg13_lv_nmos"}
    with pytest.raises(NetlistError):
        calls(lines, "missing")
    top, subcircuits = parse(lines)
    assert set(subcircuits) == {"inner", "outer"} and not top


def test_nets_named_at_any_depth():
    devices = [Device("x1.xa.m1", "sg13_lv_nmos", ("x1.xa.tail_drain", "x1.gate", "0", "0")),
               Device("x2.m1", "sg13_lv_nmos", ("x2.tail_drain", "x2.top", "0", "0"))]
    assert nets_named(devices, "tail_drain") == ["x1.xa.tail_drain", "x2.tail_drain"]
    assert nets_named(devices, "drain") == []


def test_reached_stops_at_barriers_and_passive_cells():
    devices = [Device("m1", "sg13_lv_nmos", ("top", "g", "vdd", "vdd")),
               Device("m2", "sg13_lv_nmos", ("g", "pin", "0", "0")),
               Device("m3", "sg13_lv_nmos", ("pin", "pin", "0", "0")),
               Device("c1", "c", ("top", "far")),
               Device("m4", "sg13_lv_nmos", ("far", "far", "0", "0"))]
    found = sorted(device.path for device in reached(devices, "top", {"pin", "vdd", "0"}, ("c",)))
    assert found == ["c1", "m1", "m2"]
    assert sorted(device.path for device in reached(devices, "top", {"pin", "vdd", "0"})) == ["c1", "m1", "m2", "m4"]


def test_owner_takes_the_longest_path_at_a_boundary():
    paths = ["xdut.xcore.x1", "xdut.xcore.x10", "rref"]
    assert owner("xdut.xcore.x10.nsg13_lv_nmos_flicker", paths) == "xdut.xcore.x10"
    assert owner("xdut.xcore.x1.nsg13_lv_nmos", paths) == "xdut.xcore.x1"
    assert owner("rref_thermal", paths) == "rref"
    assert owner("xdut.xcore.x2.nsg13_lv_nmos", paths) is None
    assert owner("rrefs", paths) is None
