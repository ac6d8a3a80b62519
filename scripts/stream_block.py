#!/usr/bin/env python3
# Streams the routed block to GDS: routing and vias from the DEF, each cell's own layout from its GDS.

import argparse
import glob
import os
import re
import sys

import klayout.db as db


def fail(message):
    print(f"ERROR: {message}", file=sys.stderr)
    sys.exit(1)


def layer_counts(cell):
    layout = cell.layout()
    counts = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        found = sum(1 for _ in cell.begin_shapes_rec(index).each())
        if found:
            counts[(info.layer, info.datatype)] = found
    return counts


NET_PROPERTY = "net"
ROUTING_LAYERS = ["li1", "met1", "met2", "met3", "met4", "met5"]


def tech_layers(path):
    """GDS layer and datatype of each 'layer.purpose' name in the technology's layer map."""
    with open(path) as source:
        text = source.read()
    found = {name: (int(layer), int(datatype))
             for name, layer, datatype in re.findall(r"'([A-Za-z0-9_]+\.[A-Za-z0-9_]+) : (\d+)/(\d+)'", text)}
    if not found:
        fail(f"{path} has no layer map")
    return found


def label_nets(layout, top, numbers):
    """One text label a net, on the label layer of the lowest routing layer that carries it, at the
    centre of its first wire there in a fixed order, so that an extraction names every routed net."""
    labelled = {}
    for layer in ROUTING_LAYERS:
        drawing, label = numbers.get(f"{layer}.drawing"), numbers.get(f"{layer}.label")
        if drawing is None or label is None:
            fail(f"the technology's layer map lacks {layer}.drawing or {layer}.label")
        wires = []
        for shape in top.shapes(layout.layer(*drawing)).each():
            name = shape.property(NET_PROPERTY)
            if name is not None and (shape.is_box() or shape.is_polygon() or shape.is_path()):
                box = shape.bbox()
                wires.append((str(name), box.left, box.bottom, box.right, box.top, shape))
        for name, *_, shape in sorted(wires, key=lambda w: w[:5]):
            polygon = shape.polygon
            centre = polygon.bbox().center()
            if name in labelled or not polygon.inside(centre):
                continue
            top.shapes(layout.layer(*label)).insert(db.Text(name, db.Trans(centre)))
            labelled[name] = layer
    if not labelled:
        fail("no routed net carries its name; the DEF reader attached none")
    print(f"net labels: {len(labelled)} nets, " + ", ".join(f"{n} on {labelled[n]}" for n in sorted(labelled)))


def main():
    parser = argparse.ArgumentParser(description="routed block DEF to GDS with the cells' own layouts")
    parser.add_argument("--def", dest="def_path", default="build/block/final.def")
    parser.add_argument("--tech", default="build/platform/sky130hs.lyt", help="KLayout technology with the DEF layer map")
    parser.add_argument("--lef", action="append", default=[], help="technology LEF, then site and cell LEFs")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds files")
    parser.add_argument("--out", default="build/block/final.gds")
    parser.add_argument("--label-nets", action="store_true",
                        help="put each routed net's DEF name as a text label on one of its wires")
    parser.add_argument("--flatten", action="store_true", help="write the top cell alone, with every instance flattened")
    args = parser.parse_args()

    lefs = args.lef or ["build/platform/sky130_fd_sc_hs.tlef", "lef/ritile_site.lef",
                        *sorted(path for path in glob.glob("lef/*.lef") if not path.endswith("ritile_site.lef"))]
    sources = sorted(glob.glob(os.path.join(args.gds, "*.gds")))
    for path in [args.def_path, args.tech, *lefs]:
        if not os.path.isfile(path):
            fail(f"{path} is missing")
    if not sources:
        fail(f"{args.gds} holds no GDS")

    # reader setup
    technology = db.Technology()
    technology.load(os.path.abspath(args.tech))
    options = technology.load_layout_options
    lefdef = options.lefdef_config
    lefdef.lef_files = [os.path.abspath(path) for path in lefs]
    lefdef.read_lef_with_def = False
    lefdef.macro_resolution_mode = 2
    lefdef.macro_layout_files = [os.path.abspath(path) for path in sources]
    # The platform's .lyt names its suffixes with tags that this KLayout does not read, so they are set
    # here to the names that its layer map uses (met1.drawing, met1.pin, met1.label).
    lefdef.routing_suffix = ".drawing"
    lefdef.special_routing_suffix = ".drawing"
    lefdef.via_geometry_suffix = ".drawing"
    lefdef.pins_suffix = ".pin"
    lefdef.lef_pins_suffix = ".pin"
    lefdef.labels_suffix = ".label"
    lefdef.lef_labels_suffix = ".label"
    lefdef.obstructions_suffix = ".blockage"
    lefdef.blockages_suffix = ".blockage"
    lefdef.produce_cell_outlines = True
    lefdef.cell_outline_layer = "prBoundary.boundary"
    lefdef.produce_placement_blockages = False
    lefdef.produce_regions = False
    if args.label_nets:
        lefdef.net_property_name = NET_PROPERTY
    options.lefdef_config = lefdef

    layout = db.Layout()
    layout.read(os.path.abspath(args.def_path), options)

    # top cell and its instances
    with open(args.def_path) as source:
        text = source.read()
    design = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
    components = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END COMPONENTS", text, re.M | re.S)
    if not design or not components:
        fail(f"{args.def_path} has no DESIGN or COMPONENTS section")
    masters = {}
    for entry in components[2].split(";"):
        words = entry.split()
        if len(words) >= 3 and words[0] == "-":
            masters[words[1]] = words[2]
    if len(masters) != int(components[1]):
        fail(f"{args.def_path} lists {components[1]} components but {len(masters)} were read")
    top = layout.cell(design[1])
    if top is None:
        fail(f"the layout read from {args.def_path} has no cell {design[1]}")

    # every placed cell must carry its own layout, not an empty abstract
    placed = {}
    for instance in top.each_inst():
        name = instance.cell.name
        if not name.startswith("VIA_"):
            placed[name] = placed.get(name, 0) + 1
    wanted = {}
    for master in masters.values():
        wanted[master] = wanted.get(master, 0) + 1
    if placed != wanted:
        fail(f"the GDS places {placed}, the DEF {wanted}")
    for name in sorted(wanted):
        path = os.path.join(args.gds, f"{name}.gds")
        if not os.path.isfile(path):
            fail(f"{name} has no layout {path}")
        source = db.Layout()
        source.read(path)
        if source.cell(name) is None:
            fail(f"{path} has no cell {name}")
        expected, found = layer_counts(source.cell(name)), layer_counts(layout.cell(name))
        if not expected:
            fail(f"{path} holds an empty {name}")
        if found != expected:
            fail(f"{name} in the block differs from {path}: {found} against {expected}")
        print(f"{name}: {wanted[name]} instances, layout of {path} with {sum(found.values())} shapes on {len(found)} layers")

    # every layer must map to a GDS number
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer < 0 and not layout.is_free_layer(index) and not top.bbox_per_layer(index).empty():
            fail(f"the DEF layer {info.name} has no GDS layer in {args.tech}")

    if args.label_nets:
        label_nets(layout, top, tech_layers(args.tech))
    if args.flatten:
        # A cell's own pin labels would name many nets alike once flat, so only the top's labels stay.
        for cell in layout.each_cell():
            if cell.cell_index() != top.cell_index():
                for index in layout.layer_indexes():
                    texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
                    for shape in texts:
                        cell.shapes(index).erase(shape)
        top.flatten(-1, True)

    # output
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    for index in [cell.cell_index() for cell in layout.top_cells() if cell.cell_index() != top.cell_index()]:
        layout.prune_cell(index, -1)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(args.out, options)
    print(f"{args.out}: {top.name}, {len(masters)} instances, {top.dbbox().width():.3f} x {top.dbbox().height():.3f} um")


if __name__ == "__main__":
    main()
