import os
import subprocess
import sys
import textwrap

import pytest

from model.straps import NetworkError, half_resistance, main, read_network, strap_resistance

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# NETWORK SOLVE

def test_ladder_fed_at_one_end():
    # 1 ohm then 2 ohm, half the current at each node: 0.5 * 1 V + 0.5 * 2 V
    resistors = [(0, 1, 1.0), (1, 2, 2.0)]
    assert strap_resistance({0}, {1: 0.5, 2: 0.5}, resistors) == pytest.approx(1.5, rel=1e-9)


def test_ladder_fed_at_both_ends():
    # four 1 ohm steps between two ports, a third of the current at each inner node
    resistors = [(0, 1, 1.0), (1, 2, 1.0), (2, 3, 1.0), (3, 4, 1.0)]
    loads = {1: 1 / 3, 2: 1 / 3, 3: 1 / 3}
    assert strap_resistance({0, 4}, loads, resistors) == pytest.approx(5 / 9, rel=1e-9)
    # fed at node 0 only: 1, 5/3 and 2 V
    assert strap_resistance({0}, loads, resistors) == pytest.approx(14 / 9, rel=1e-9)


def test_short_merges_its_nodes():
    resistors = [(0, 1, 0.0), (1, 2, 0.25), (2, 3, 0.0)]
    assert strap_resistance({0}, {3: 1.0}, resistors) == pytest.approx(0.25, rel=1e-9)


def test_load_without_path_to_a_port_fails():
    with pytest.raises(NetworkError):
        strap_resistance({0}, {1: 0.5, 3: 0.5}, [(0, 1, 1.0), (2, 3, 1.0)])


def test_shares_must_add_up():
    with pytest.raises(NetworkError):
        strap_resistance({0}, {1: 0.5}, [(0, 1, 1.0)])


# NETWORK FILES

def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(textwrap.dedent(text))
    return path


def halves(folder, pu_ohm, pd_ohm):
    for half, ohm in (("pu", pu_ohm), ("pd", pd_ohm)):
        write(folder, f"{half}_supply.net", f"# supply\nport 0\nload 1 1.0\nres 0 1 {ohm}\n")
        write(folder, f"{half}_pad.net", "# pad\nport 5\nport 6\nload 7 1.0\nres 5 7 0.2\nres 7 6 0.2\n")


@pytest.mark.parametrize("pu_ohm, pd_ohm", [(0.3, 0.7), (0.7, 0.3)])
def test_unequal_halves_in_both_orders(tmp_path, capsys, pu_ohm, pd_ohm):
    halves(tmp_path, pu_ohm, pd_ohm)
    sys.argv = ["straps", str(tmp_path)]
    main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(figures["strap_pu_ohm"]) == pytest.approx(pu_ohm + 0.1, abs=1e-4)
    assert float(figures["strap_pd_ohm"]) == pytest.approx(pd_ohm + 0.1, abs=1e-4)
    assert float(figures["strap_pu_pad_ohm"]) == pytest.approx(0.1, abs=1e-4)


def test_missing_network_fails(tmp_path):
    halves(tmp_path, 0.3, 0.7)
    os.remove(tmp_path / "pd_pad.net")
    with pytest.raises(NetworkError):
        half_resistance(tmp_path, "pd")
    sys.argv = ["straps", str(tmp_path)]
    with pytest.raises(SystemExit) as stop:
        main()
    assert stop.value.code != 0


@pytest.mark.parametrize("text", [
    "port 0\nload 1 1.0\nres 0 1 one\n",
    "port 0\nload 1 1.0\nres 0 1\n",
    "port 0\nres 0 1 1.0\n",
    "load 1 1.0\nres 0 1 1.0\n",
    "port 0\nload 1 1.0\n",
    "",
])
def test_garbled_network_fails(tmp_path, text):
    with pytest.raises(NetworkError):
        read_network(write(tmp_path, "bad.net", text))


# FROM A GDS
# A small layout with one unit a half: each leg's contact at x = 0 on a metal1 strip that
# runs to its label, so each figure is close to the strip's squares times 0.125 ohm.

GDS_SCRIPT = """
import sys
import klayout.db as db
supply_um, vss_um, path = float(sys.argv[1]), float(sys.argv[2]), sys.argv[3]
layout = db.Layout()
layout.dbu = 0.001
metal1, metal2, contact = (layout.layer(68, 20), layout.layer(69, 20), layout.layer(67, 44))
label1, label2 = layout.layer(68, 5), layout.layer(69, 5)
def um(value):
    return int(round(value * 1000))
def leg(name):
    cell = layout.create_cell(name)
    cell.shapes(contact).insert(db.Box(um(-0.085), um(-0.085), um(0.085), um(0.085)))
    cell.shapes(metal1).insert(db.Box(um(-0.15), um(-0.15), um(0.15), um(0.15)))
    return cell
legs = {name: leg(name) for name in ("leg_pu", "leg_pd", "leg_poly")}
top = layout.create_cell("sst_driver")
for unit_name, supply_leg, side in (("unit_pu", "leg_pu", 1), ("unit_pd", "leg_pd", -1)):
    unit = layout.create_cell(unit_name)
    unit.insert(db.CellInstArray(legs[supply_leg].cell_index(), db.Trans(0, um(side * 10))))
    unit.insert(db.CellInstArray(legs["leg_poly"].cell_index(), db.Trans(0, um(side * 0.25))))
    top.insert(db.CellInstArray(unit.cell_index(), db.Trans()))
    group = "pu_s_g0" if side == 1 else "pd_d_g0"
    top.shapes(metal2).insert(db.Box(um(-1), um(side * 5 - 0.2), um(1), um(side * 5 + 0.2)))
    top.shapes(label2).insert(db.Text(group, db.Trans(0, um(side * 5))))
top.shapes(metal1).insert(db.Box(um(-10), um(-0.5), um(0.15), um(0.5)))
top.shapes(label1).insert(db.Text("pad", db.Trans(um(-10), 0)))
top.shapes(metal1).insert(db.Box(um(-supply_um), um(9.8), um(0.15), um(10.2)))
top.shapes(label1).insert(db.Text("vddhs", db.Trans(um(-supply_um), um(10))))
top.shapes(metal1).insert(db.Box(um(-vss_um), um(-10.2), um(0.15), um(-9.8)))
top.shapes(label1).insert(db.Text("vss", db.Trans(um(-vss_um), um(-10))))
layout.write(path)
"""

TECH = """\
extract
 resist (allm1)/metal1 125
 resist (allm2)/metal2 125
 resist (allm3)/metal3 47
 resist (allm4)/metal4 47
 resist (allm5)/metal5 29
 contact m2c 4500
 contact m3c 3410
 contact via3 3410
 contact via4 380
end
"""

NETLIST = """\
Xleg1 pu_s_g0 pad sky130_fd_pr__res_generic_po w=1.09 l=30 m=1 mult=1
Xleg2 pad pd_d_g0 sky130_fd_pr__res_generic_po w=1.09 l=30 m=1 mult=1
"""


def layout_python():
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE (the Python with KLayout's module) is not set"
    return python


def straps_from_gds(folder, supply_um, vss_um, tech=TECH, netlist=NETLIST):
    gds = os.path.join(folder, "straps.gds")
    subprocess.run([layout_python(), "-c", GDS_SCRIPT, str(supply_um), str(vss_um), gds], check=True)
    networks = os.path.join(folder, "networks")
    return subprocess.run(
        [layout_python(), os.path.join(ROOT, "layout", "sst_driver_straps.py"), gds,
         write(folder, "tech", tech), write(folder, "netlist.spice", netlist), networks, "--code", "0"],
        capture_output=True, text=True), networks


@pytest.mark.parametrize("supply_um, vss_um", [(20.0, 5.0), (5.0, 20.0)])
def test_strips_from_a_gds(tmp_path, supply_um, vss_um):
    run, networks = straps_from_gds(tmp_path, supply_um, vss_um)
    assert run.returncode == 0, run.stderr
    pu = half_resistance(networks, "pu")
    pd = half_resistance(networks, "pd")
    # a 0.4 um strip from the label to the contact's near edge, 0.085 um short of x = 0
    assert pu["supply"] == pytest.approx(0.125 * (supply_um - 0.085) / 0.4, rel=0.05)
    assert pd["supply"] == pytest.approx(0.125 * (vss_um - 0.085) / 0.4, rel=0.05)
    assert pu["pad"] == pytest.approx(0.125 * 10 / 1.0, rel=0.1)
    assert pd["pad"] == pytest.approx(pu["pad"], rel=0.02)


def test_gds_with_legs_the_netlist_lacks_fails(tmp_path):
    run, _ = straps_from_gds(tmp_path, 20.0, 5.0, netlist=NETLIST.replace("m=1 mult=1\nXleg2", "m=2 mult=2\nXleg2"))
    assert run.returncode != 0
    assert "legs by group" in run.stderr


def test_tech_without_a_via_fails(tmp_path):
    run, _ = straps_from_gds(tmp_path, 20.0, 5.0, tech=TECH.replace(" contact via4 380\n", ""))
    assert run.returncode != 0
    assert "via4" in run.stderr


def test_missing_gds_fails(tmp_path):
    run = subprocess.run(
        [layout_python(), os.path.join(ROOT, "layout", "sst_driver_straps.py"), str(tmp_path / "none.gds"),
         write(tmp_path, "tech", TECH), write(tmp_path, "netlist.spice", NETLIST), str(tmp_path / "out")],
        capture_output=True, text=True)
    assert run.returncode != 0
    assert "not found" in run.stderr
