import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH_ENV = ROOT / "benches" / "bench_env.tcl"

CELLS = """\
* two levels, a kit resistor and a redefinition
.subckt inverter in out vdd vss
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244
+ as=0.244 pd=2.26 ps=2.26
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w = 2.4 l = 0.15 $ wide for the rise
.ends inverter
.subckt buffer in out vdd vss
xfirst in mid vdd vss inverter
xsecond mid out vdd vss inverter
xwire mid vss sky130_fd_pr__res_generic_po w=0.33 l=2
xcap mid vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends buffer
.subckt inverter in out vdd vss
xonly out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends inverter
"""

TOP = """\
* top
xa in a vdd 0 buffer
xb a b vdd 0 inverter
xlvt b 0 0 0 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=2
xlocal b c local
.subckt local in out
xhidden in out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends local
.control
xnot a deck line
.endc
"""


def tcl(script, tmp_path):
    path = tmp_path / "script.tcl"
    path.write_text(f"source {{{BENCH_ENV}}}\n{script}\n")
    return subprocess.run(["tclsh", str(path)], capture_output=True, text=True, cwd=tmp_path)


def mosfet_paths(tmp_path, cells=CELLS, top=TOP):
    (tmp_path / "cells.sp").write_text(cells)
    (tmp_path / "top.sp").write_text(top)
    result = tcl("set handle [open top.sp]\n"
                 "puts [join [bench::mosfet_paths [list cells.sp] [read $handle]] \\n]", tmp_path)
    assert result.returncode == 0, result.stderr
    return [line for line in result.stdout.splitlines() if line and not line.startswith("bench_cpu_s")]


def test_paths_follow_the_hierarchy_as_ngspice_names_it(tmp_path):
    assert mosfet_paths(tmp_path) == sorted([
        "m.xa.xfirst.xn.msky130_fd_pr__nfet_01v8",
        "m.xa.xfirst.xp.msky130_fd_pr__pfet_01v8",
        "m.xa.xsecond.xn.msky130_fd_pr__nfet_01v8",
        "m.xa.xsecond.xp.msky130_fd_pr__pfet_01v8",
        "m.xb.xn.msky130_fd_pr__nfet_01v8",
        "m.xb.xp.msky130_fd_pr__pfet_01v8",
        "m.xlvt.msky130_fd_pr__pfet_01v8_lvt",
        "m.xlocal.xhidden.msky130_fd_pr__nfet_01v8",
    ])


def test_later_definition_is_ignored_as_ngspice_does(tmp_path):
    paths = mosfet_paths(tmp_path)
    assert not any(".xonly." in path for path in paths)


def test_resistors_capacitors_and_control_lines_are_left_out(tmp_path):
    paths = mosfet_paths(tmp_path)
    assert not any(word in path for path in paths for word in ("xwire", "xcap", "xnot"))


def test_subcircuit_of_the_deck_is_not_an_instance(tmp_path):
    paths = mosfet_paths(tmp_path)
    assert [path for path in paths if "xhidden" in path] == ["m.xlocal.xhidden.msky130_fd_pr__nfet_01v8"]


def test_unknown_subcircuit_gives_no_path(tmp_path):
    assert mosfet_paths(tmp_path, top="xa in out vdd 0 missing_cell\n") == []


def test_missing_netlist_fails(tmp_path):
    result = tcl("bench::mosfet_paths [list absent.sp] {xa a b buffer}", tmp_path)
    assert result.returncode != 0


def test_cpu_seconds_are_printed_with_the_exit_status(tmp_path):
    result = tcl("exec sh -c {i=0; while [ $i -lt 300000 ]; do i=$((i+1)); done}\nexit 3", tmp_path)
    assert result.returncode == 3
    seconds = float(result.stdout.strip().split(" = ")[1])
    assert result.stdout.startswith("bench_cpu_s = ")
    assert 0.2 < seconds < 30


def test_failed_bench_still_prints_its_cpu_seconds(tmp_path):
    result = tcl('bench::fail "no deck"', tmp_path)
    assert result.returncode == 1
    assert "no deck" in result.stderr
    assert result.stdout.startswith("bench_cpu_s = ")


@pytest.mark.parametrize("script", ["", "puts done"])
def test_end_of_script_prints_cpu_seconds(tmp_path, script):
    result = tcl(script, tmp_path)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1].startswith("bench_cpu_s = ")
