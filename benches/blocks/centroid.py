"""Capacitor array centroids of a drawn biquad, read from its GDS."""

import os
import re
import sys

import klayout.db as db

# IHP SG13G2 layers: Metal3 to TopMetal1 with their vias, MIM, Metal4 labels
LAYERS = {
    "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "mim": (36, 0), "vmim": (129, 0),
}
STACK = ["m3", "via3", "m4", "via4", "m5", "topvia1", "tm1"]


def netlist_areas(path):
    """Sum the MIM area (um2) under each top plate's net in an extracted netlist."""
    areas = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 4 and words[3] == "cap_cmim":
                size = dict(re.findall(r"(\w+)=([0-9.eE+-]+)u", line))
                if "w" not in size or "l" not in size:
                    sys.exit(f"{path}: a cap_cmim without w and l: {line.strip()}")
                net = words[1].upper()
                areas[net] = areas.get(net, 0.0) + float(size["w"]) * float(size["l"])
    return areas


def main():
    gds, block = sys.argv[1], sys.argv[2]
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    if not netlist or not os.path.exists(netlist):
        sys.exit("SIGNOFF_NETLIST names no extracted netlist")
    print(f"reading {gds}", flush=True)
    layout = db.Layout()
    layout.read(gds)
    if not layout.has_cell(block):
        sys.exit(f"{gds}: no cell {block}")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.cell(block), []))

    # Connect the metal stack, the MIM's top plate through Vmim, and the labels
    layer = {name: l2n.make_layer(layout.layer(*spec), name) for name, spec in LAYERS.items()}
    labels = l2n.make_text_layer(layout.layer(50, 25), "m4_text")
    for name in STACK + ["vmim"]:
        l2n.connect(layer[name])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layer[lower], layer[upper])
    l2n.connect(layer["vmim"], layer["tm1"])
    l2n.connect(layer["m4"], labels)
    l2n.extract_netlist()

    # Collect each MIM unit's area and centre under its top and bottom plates' nets
    units = []
    for polygon in db.Region(db.RecursiveShapeIterator(layout, layout.cell(block), layout.layer(36, 0))).each():
        box = polygon.bbox()
        centre = box.center()
        top = l2n.probe_net(layer["tm1"], db.DPoint(centre.x * layout.dbu, centre.y * layout.dbu))
        bottom = l2n.probe_net(layer["m5"], db.DPoint(centre.x * layout.dbu, centre.y * layout.dbu))
        if top is None or bottom is None:
            sys.exit(f"unit at {centre} has no plate net")
        area = polygon.area() * layout.dbu ** 2
        units.append((top.expanded_name(), bottom.expanded_name(), area,
                      centre.x * layout.dbu, centre.y * layout.dbu))
    print(f"{len(units)} capacitor units", flush=True)

    # Check that the GDS is the circuit that was extracted: the same MIM area on each node
    extracted = netlist_areas(netlist)
    for net in ("AP", "AN", "OUTP", "OUTN"):
        drawn = sum(area for top, _, area, _, _ in units if top == net)
        if abs(drawn - extracted.get(net, 0.0)) > 0.01 * drawn:
            sys.exit(f"{net}: {drawn:.1f} um2 of MIM in {gds}, {extracted.get(net, 0.0):.1f} um2 in {netlist}")
        print(f"{net}: {drawn:.1f} um2 of MIM, as extracted", flush=True)

    def centroid(chosen):
        total = sum(area for _, _, area, _, _ in chosen)
        if total == 0:
            sys.exit("an empty capacitor group")
        return (sum(area * x for _, _, area, x, _ in chosen) / total,
                sum(area * y for _, _, area, _, y in chosen) / total)

    def offset(first, second):
        (x1, y1), (x2, y2) = centroid(first), centroid(second)
        return ((x1 - x2) ** 2 + (y1 - y2) ** 2) ** 0.5

    # Compare the P and N units of each node, and fixed against switched units on each side
    worst = 0.0
    for p_net, n_net in (("AP", "AN"), ("OUTP", "OUTN")):
        side = {net: [unit for unit in units if unit[0] == net] for net in (p_net, n_net)}
        if not side[p_net] or not side[n_net]:
            sys.exit(f"no capacitor units on {p_net} or {n_net}")
        figures = {f"offset_{p_net.lower()}_{n_net.lower()}_um": offset(side[p_net], side[n_net])}
        for net in (p_net, n_net):
            fixed = [unit for unit in side[net] if unit[1] == "VSS"]
            switched = [unit for unit in side[net] if unit[1] != "VSS"]
            if not fixed or not switched:
                sys.exit(f"{net} lacks fixed or switched units")
            figures[f"offset_{net.lower()}_fixed_switched_um"] = offset(fixed, switched)
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")
            worst = max(worst, value)
    print(f"centroid_offset_um = {worst:.4f}")


if __name__ == "__main__":
    main()
