"""Picture of build/gds/tia_core.gds for the documentation."""

import sys

import klayout.db as db
import klayout.lay as lay

SOURCE = "build/gds/tia_core.gds"
TARGET = sys.argv[1] if len(sys.argv) > 1 else "doc/tia_core_layout.png"
NAMES = (1000, 0)

# layer, datatype, colour, dither pattern
LAYERS = [
    ((64, 18), 0x9090ff, 3),   # deep n-well
    ((64, 20), 0xb0b0ff, 5),   # n-well
    ((65, 20), 0x30b030, 0),   # diffusion
    ((65, 44), 0x70a070, 0),   # tap
    ((66, 20), 0xe04040, 0),   # poly
    ((68, 20), 0x3050ff, 9),   # met1
    ((69, 20), 0xd040d0, 9),   # met2
    ((70, 20), 0x20b0b0, 10),  # met3
    ((89, 44), 0xffb000, 11),  # MIM
    ((71, 20), 0xb08000, 12),  # met4
]

# device cells by the start of their name, and what the picture calls them
BLOCKS = {
    "nfet_01v8_lvt_w2p0": "M2",
    "nfet_01v8_w1p5": "M3 M4",
    "nfet_01v8_lvt_w0p8": "M1",
    "nfet_01v8_lvt_w1p4": "M5",
    "nfet_01v8_lvt_w1p0": "M6",
    "res_high_po_1p41": "R3",
    "res_high_po_2p85_l17": "R2",
    "res_high_po_2p85_l34p08": "replica",
    "res_high_po_2p85_l11p36": "replica",
    "res_high_po_2p85_l8p26": "replica",
    "res_high_po_2p85": "trim",
    "pfet_01v8_w3p6": "fixed",
    "pfet_01v8_w": "switches",
    "cap_mim_m3_1_w22": "Cy",
    "cap_mim_m3_1_w32": "filter",
    "res_high_po_0p35_l21p5_nx20": "Ry",
    "nfet_01v8_w4p0": "mirror",
    "pfet_01v8_lvt": "mirror",
}


def name_blocks(layout):
    """Writes a name on each group of neighbouring device cells."""
    top = layout.top_cell()
    clusters = []
    for instance in top.each_inst():
        cell = layout.cell(instance.cell_index).name
        name = next((label for start, label in BLOCKS.items() if cell.startswith(start)), None)
        if name is None:
            continue
        box = instance.dbbox()
        for cluster in clusters:
            if cluster[0] == name and cluster[1].enlarged(1.5, 1.5).overlaps(box):
                cluster[1] += box
                break
        else:
            clusters.append([name, box])
    shapes = top.shapes(layout.layer(*NAMES))
    for name, box in clusters:
        if name == "Ry" and box.height() > box.width():
            continue
        shapes.insert(db.DText(name, db.DTrans(db.DVector(box.left, box.top + 0.6))))


def main():
    layout = db.Layout()
    layout.read(SOURCE)
    name_blocks(layout)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "2.5")
    index = view.show_layout(layout, False)
    view.clear_layers()
    view.max_hier()
    for (layer, datatype), colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)
    for source, colour in ((f"*/5@{index + 1}", 0x404040), (f"{NAMES[0]}/{NAMES[1]}@{index + 1}", 0x000000)):
        props = lay.LayerPropertiesNode()
        props.source = source
        props.fill_color = colour
        props.frame_color = colour
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(TARGET, 1100, 1100)


if __name__ == "__main__":
    main()
