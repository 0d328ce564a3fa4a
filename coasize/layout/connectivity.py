import klayout.db as db

from coasize.layout.rules import LAYERS

STACK = ("tap", "licon", "li", "mcon", "met1", "via", "met2")
LABELLED = ("li", "met1", "met2")


def _layer(layout, name):
    return layout.layer(*LAYERS[name])


def extract(layout, cell):
    """Nets of one cell from tap up to second metal, named by the labels on li and metal."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = {name: l2n.make_polygon_layer(_layer(layout, name), name) for name in STACK}
    texts = {name: l2n.make_text_layer(_layer(layout, f"{name}.label"), f"{name}.label") for name in LABELLED}
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(regions[lower], regions[upper])
    for name in STACK:
        l2n.connect(regions[name])
    for name in LABELLED:
        l2n.connect(regions[name], texts[name])
    l2n.extract_netlist()
    return l2n, regions


def strap_report(layout, cell):
    """Problems of a strap cell: the names of its labelled nets must be distinct, and the taps
    must reach the rails of their wells. Returns a list of messages, empty when the strap is right."""
    l2n, regions = extract(layout, cell)
    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        return [f"{cell.name}: no circuit extracted"]
    problems = []
    for net in circuit.each_net():
        names = set(net.name.split(",")) if net.name else set()
        if len(names) > 1:
            problems.append(f"{cell.name}: {' and '.join(sorted(names))} are shorted")
        if not names:
            problems.append(f"{cell.name}: a net with no label floats")
    nwell = db.Region(cell.begin_shapes_rec(_layer(layout, "nwell")))
    taps = db.Region(cell.begin_shapes_rec(_layer(layout, "tap")))
    if taps.is_empty():
        problems.append(f"{cell.name}: no tap")
    for polygon in taps.each():
        wanted = "VDD" if not (db.Region(polygon) & nwell).is_empty() else "VSS"
        net = l2n.probe_net(regions["tap"], polygon.bbox().center())
        name = net.name if net is not None else None
        if name != wanted:
            problems.append(f"{cell.name}: tap at {polygon.bbox().center()} is on {name or 'no net'}, not {wanted}")
    return problems
