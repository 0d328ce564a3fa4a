import klayout.db as db

from coasize.layout.rules import LAYERS

STACK = ("tap", "licon", "li", "mcon", "met1", "via", "met2")
LABELLED = ("li", "met1", "met2")


def _layer(layout, name):
    return layout.layer(*LAYERS[name])


def extract(layout, cell):
    """Nets of one cell from tap up to second metal, named by the labels on li and metal."""
    extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = {name: extraction.make_polygon_layer(_layer(layout, name), name) for name in STACK}
    texts = {name: extraction.make_text_layer(_layer(layout, f"{name}.label"), f"{name}.label")
             for name in LABELLED}
    for lower, upper in zip(STACK, STACK[1:]):
        extraction.connect(regions[lower], regions[upper])
    for name in STACK:
        extraction.connect(regions[name])
    for name in LABELLED:
        extraction.connect(regions[name], texts[name])
    extraction.extract_netlist()
    return extraction, regions


def strap_report(layout, cell):
    """Problems of a strap cell as messages, none when it is right.

    Each labelled net carries one name, and each tap is on the rail of its well.
    """
    extraction, regions = extract(layout, cell)
    circuit = extraction.netlist().circuit_by_name(cell.name)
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
        net = extraction.probe_net(regions["tap"], polygon.bbox().center())
        name = net.name if net is not None else None
        if name != wanted:
            problems.append(f"{cell.name}: tap at {polygon.bbox().center()} is on {name or 'no net'}, not {wanted}")
    return problems
