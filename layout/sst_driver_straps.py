"""Resistor networks of the drawn sst_driver's pad, vddhs and vss straps, from its GDS."""

import argparse
import os
import re
import sys

import klayout.db as db
import klayout.pex as pex

# GDS LAYERS
CONDUCTORS = {"metal1": (68, 20), "metal2": (69, 20), "metal3": (70, 20), "metal4": (71, 20), "metal5": (72, 20)}
CUTS = {"via1": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44)}
CONTACT = (67, 44)
LABELS = {"metal1": [(68, 5), (68, 16)], "metal2": [(69, 5), (69, 16)], "metal3": [(70, 5), (70, 16)],
          "metal4": [(71, 5), (71, 16)], "metal5": [(72, 5), (72, 16)]}
STACK = ["metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5"]

# Magic's names in the kit's extraction rules, and each cut's drawn size (um)
TECH_CONDUCTORS = {"metal1": "allm1", "metal2": "allm2", "metal3": "allm3", "metal4": "allm4", "metal5": "allm5"}
TECH_CUTS = {"via1": ("m2c", 0.15), "via2": ("m3c", 0.2), "via3": ("via3", 0.2), "via4": ("via4", 0.8)}

# HALVES
# The legs' supply side and the pad side of each half, and the inner net that names a leg's group.
HALVES = {
    "pu": {"unit": "unit_pu", "supply": "vddhs", "supply_leg": "leg_pu", "group_net": "pu_s_"},
    "pd": {"unit": "unit_pd", "supply": "vss", "supply_leg": "leg_pd", "group_net": "pd_d_"},
}
POLY_LEG = "leg_poly"


class StrapError(Exception):
    pass


def read_tech(path):
    """Sheet resistance (ohm/square) of each metal and resistance (ohm) of one cut of each via."""
    if not os.path.isfile(path):
        raise StrapError(f"{path} not found")
    text = open(path).read()
    section = re.search(r"^extract\b(.*?)^end\b", text, re.S | re.M)
    if not section:
        raise StrapError(f"{path}: no extract section")
    sheet = {}
    for layer, name in TECH_CONDUCTORS.items():
        found = re.search(r"^\s*resist\s+\(" + name + r"\)/\S+\s+(\d+)", section.group(1), re.M)
        if not found:
            raise StrapError(f"{path}: no sheet resistance for {name}")
        sheet[layer] = int(found.group(1)) / 1000.0
    cut = {}
    for layer, (name, size) in TECH_CUTS.items():
        found = re.search(r"^\s*contact\s+(\S*,)?" + name + r"(,\S*)?\s+(\d+)", section.group(1), re.M)
        if not found:
            raise StrapError(f"{path}: no contact resistance for {name}")
        cut[layer] = (int(found.group(3)) / 1000.0, size)
    return sheet, cut


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def label_points(layout, cell, name):
    """Every label NAME in the top cell, as (conductor, point in dbu)."""
    points = []
    for conductor, layers in LABELS.items():
        for layer in layers:
            index = layout.find_layer(*layer)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if shape.is_text() and shape.text_string == name:
                    point = (conductor, shape.text.trans.disp.to_p())
                    if point not in points:
                        points.append(point)
    return points


def flood(regions, seeds):
    """Shapes of one net on every metal and via, grown from the seed shapes through the cuts."""
    net = {name: db.Region() for name in STACK}
    for conductor, seed in seeds:
        net[conductor] += regions[conductor].interacting(seed)
    while True:
        grown = False
        for position in range(1, len(STACK), 2):
            lower, cut, upper = STACK[position - 1], STACK[position], STACK[position + 1]
            cuts = regions[cut].interacting(net[lower]) + regions[cut].interacting(net[upper])
            for name, shapes in ((cut, cuts), (lower, regions[lower].interacting(cuts)),
                                 (upper, regions[upper].interacting(cuts))):
                new = (shapes - net[name]).merged()
                if not new.is_empty():
                    net[name] = (net[name] + new).merged()
                    grown = True
        if not grown:
            return net


def legs(layout, top, half):
    """(cell name, box) of every leg instance in the units of HALF, dummies left out."""
    found = []
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        parent = layout.cell(iterator.cell_index()).name
        child = iterator.inst_cell()
        if parent == HALVES[half]["unit"] and child.name in (HALVES[half]["supply_leg"], POLY_LEG):
            box = (iterator.trans() * iterator.inst_trans()) * child.bbox()
            found.append((child.name, box))
        iterator.next()
    return found


def group_spans(layout, top, regions, half):
    """x span (dbu) of each group's labelled inner net on metal2."""
    spans = {}
    prefix = HALVES[half]["group_net"]
    index = layout.find_layer(*LABELS["metal2"][0])
    for shape in top.shapes(index).each() if index is not None else []:
        if shape.is_text() and shape.text_string.startswith(prefix):
            point = shape.text.trans.disp.to_p()
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            track = regions["metal2"].interacting(probe)
            if track.is_empty():
                raise StrapError(f"label {shape.text_string} is not on metal2")
            box = track.bbox()
            spans[shape.text_string[len(prefix):]] = (box.left, box.right)
    if not spans:
        raise StrapError(f"no {prefix}* labels in the top cell")
    return spans


def netlist_legs(path):
    """Legs of each half's groups in the extracted netlist, from its merged poly legs."""
    if not os.path.isfile(path):
        raise StrapError(f"{path} not found")
    counts = {half: {} for half in HALVES}
    for line in open(path):
        found = re.match(r"^X\S+ (\S+) (\S+) sky130_fd_pr__res_generic_po .*\bm=(\d+)", line)
        if not found:
            continue
        for half, names in HALVES.items():
            for node in found.group(1, 2):
                if node.startswith(names["group_net"]):
                    group = node[len(names["group_net"]):]
                    counts[half][group] = counts[half].get(group, 0) + int(found.group(3))
    if not all(counts.values()):
        raise StrapError(f"{path}: no merged poly legs of both halves")
    return counts


def code_groups(code):
    return {"g0", "g1", "g2"} | {f"b{bit}" for bit in range(5) if (code >> bit) & 1}


def technology(sheet, cut):
    tech = pex.RExtractorTech()
    conductors = [name for name in STACK if name.startswith("metal")]
    for index, name in enumerate(conductors):
        conductor = pex.RExtractorTechConductor()
        conductor.layer = index
        conductor.resistance = sheet[name]
        tech.add_conductor(conductor)
    for offset, name in enumerate(TECH_CUTS):
        position = STACK.index(name)
        via = pex.RExtractorTechVia()
        via.cut_layer = len(conductors) + offset
        via.bottom_conductor = conductors.index(STACK[position - 1])
        via.top_conductor = conductors.index(STACK[position + 1])
        ohm, size = cut[name]
        via.resistance = ohm * size * size
        tech.add_via(via)
    return tech, conductors


def check_cuts(layout, net, cut):
    """Every cut of the net must be one drawn cut, so that its resistance is the kit's per cut."""
    for name, (_, size) in cut.items():
        edge = round(size / layout.dbu)
        for polygon in net[name].each():
            box = polygon.bbox()
            if not polygon.is_box() or box.width() != edge or box.height() != edge:
                raise StrapError(f"{name} cut {box} is not one {size} um square")


def network(layout, regions, sheet, cut, net_name, seeds, loads):
    """Writes the resistor network of one net: nodes held at 0 V and the share of each load."""
    net = flood(regions, [(conductor, db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))) for conductor, p in seeds])
    check_cuts(layout, net, cut)
    tech, conductors = technology(sheet, cut)
    geometry = {index: net[name] for index, name in enumerate(conductors)}
    for offset, name in enumerate(TECH_CUTS):
        geometry[len(conductors) + offset] = net[name]
    vertex_ports = {}
    for conductor, point in seeds:
        vertex_ports.setdefault(conductors.index(conductor), []).append(point)

    contacts = regions["contact"].interacting(net["metal1"])
    polygons = []
    shares = []
    for box, share in loads:
        inside = contacts.interacting(db.Region(box))
        if inside.is_empty():
            raise StrapError(f"{net_name}: no contact of the net on the leg at {box}")
        for polygon in inside.each():
            polygons.append(db.Polygon(polygon.bbox()))
            shares.append(share / inside.count())
    result = pex.RNetExtractor(layout.dbu).extract(tech, geometry, vertex_ports, {conductors.index("metal1"): polygons})

    lines = [f"# {net_name}"]
    numbers = {}
    loaded = set()
    for node in result.each_node():
        numbers[node.object_id()] = len(numbers)
        if node.type() == pex.RNode.VertexPort:
            lines.append(f"port {numbers[node.object_id()]}")
        elif node.type() == pex.RNode.PolygonPort:
            index = node.port_index()
            if index in loaded:
                raise StrapError(f"{net_name}: contact {index} split over two nodes")
            loaded.add(index)
            lines.append(f"load {numbers[node.object_id()]} {shares[index]:.9e}")
    if loaded != set(range(len(polygons))):
        raise StrapError(f"{net_name}: {len(polygons) - len(loaded)} contacts missing from the network")
    for element in result.each_element():
        lines.append(f"res {numbers[element.a().object_id()]} {numbers[element.b().object_id()]} {element.resistance():.9e}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("tech", help="the kit's Magic technology file")
    parser.add_argument("netlist", help="the extracted netlist, whose legs the GDS must have")
    parser.add_argument("out", help="folder for the networks")
    parser.add_argument("--code", type=int, default=12)
    args = parser.parse_args()

    try:
        if not os.path.isfile(args.gds):
            raise StrapError(f"{args.gds} not found")
        sheet, cut = read_tech(args.tech)
        layout = db.Layout()
        layout.read(args.gds)
        top = layout.top_cell()
        regions = {name: flat_region(layout, top, layer) for name, layer in {**CONDUCTORS, **CUTS}.items()}
        regions["contact"] = flat_region(layout, top, CONTACT)
        groups = code_groups(args.code)
        expected = netlist_legs(args.netlist)
        os.makedirs(args.out, exist_ok=True)
        for half, names in HALVES.items():
            spans = group_spans(layout, top, regions, half)
            chosen = {"supply": [], "pad": []}
            found = {}
            for cell, box in legs(layout, top, half):
                middle = box.center().x
                owners = [group for group, (left, right) in spans.items() if left <= middle <= right]
                if len(owners) != 1:
                    raise StrapError(f"{half} leg at {box} lies in groups {owners}")
                if cell == POLY_LEG:
                    found[owners[0]] = found.get(owners[0], 0) + 1
                if owners[0] in groups:
                    chosen["pad" if cell == POLY_LEG else "supply"].append(box)
            if found != expected[half]:
                raise StrapError(f"{half} legs by group: {found} in the GDS, {expected[half]} in the netlist")
            for side, net_name in (("supply", names["supply"]), ("pad", "pad")):
                if not chosen[side]:
                    raise StrapError(f"{half}: no legs of code {args.code} on the {side} side")
                seeds = label_points(layout, top, net_name)
                if not seeds:
                    raise StrapError(f"no label {net_name} in the top cell")
                loads = [(box, 1.0 / len(chosen[side])) for box in chosen[side]]
                text = network(layout, regions, sheet, cut, net_name, seeds, loads)
                with open(os.path.join(args.out, f"{half}_{side}.net"), "w") as handle:
                    handle.write(text)
            print(f"{half}: {len(chosen['supply'])} legs on {names['supply']}, {len(chosen['pad'])} on pad")
    except (StrapError, RuntimeError, OSError) as error:
        sys.exit(f"sst_driver_straps: {error}")


if __name__ == "__main__":
    main()
