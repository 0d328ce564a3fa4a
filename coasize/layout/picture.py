from pathlib import Path

from coasize import kit

SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)}


def write_png(gds, png, width=700, height=830):
    import klayout.lay as lay

    properties = kit.pdk_root() / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not properties.is_file():
        raise FileNotFoundError(f"kit layer properties not found: {properties}")
    if not Path(gds).is_file():
        raise FileNotFoundError(f"layout not found: {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    view.load_layer_props(str(properties))
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()
    view.zoom_fit()
    view.save_image(str(png), width, height)
    return Path(png)
