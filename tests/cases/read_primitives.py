# Reads back the primitive test cells of layout/primitive_cells.tcl from
# primitives.gds (KLayout Python, run with $PYTHON_EXE) and prints what each
# cell holds, one line per figure: "CELL name value". tests/layout.test
# compares the lines with what each primitive was asked to draw.
import sys
import klayout.db as db

LAYERS = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0),
          "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
          "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
          "nwell": (31, 0), "psd": (14, 0), "metal3_pin": (30, 2), "metal3_text": (30, 25)}


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def main(path):
    layout = db.Layout()
    layout.read(path)
    um = layout.dbu
    for cell_name in ("prim_via_stack", "prim_track", "prim_ring_nwell", "prim_ring_psub",
                      "prim_row_pmos", "prim_row_nmos", "prim_pin"):
        cell = layout.cell(cell_name)
        if cell is None:
            print(f"{cell_name} missing 1")
            continue
        layers = {name: region(layout, cell, name) for name in LAYERS}
        for name in ("via1", "via2", "via3", "via4", "metal1", "metal2", "metal3", "metal4", "metal5"):
            print(f"{cell_name} {name}_polygons {layers[name].count()}")
        activ = layers["activ"]
        gates = layers["gatpoly"] & activ
        print(f"{cell_name} channels {gates.count()}")
        ys = sorted({round(p.bbox().center().y * um, 3) for p in gates.each()})
        print(f"{cell_name} channel_rows {len(ys)}")
        xs = sorted(round(p.bbox().center().x * um, 3) for p in gates.each())
        pitches = sorted({round(b - a, 3) for a, b in zip(xs, xs[1:])})
        print(f"{cell_name} channel_pitches {len(pitches)}")
        # Tap rings: Activ not under a gate and not of a finger (a ring is the
        # polygon with a hole).
        holes = [p.holes() for p in (activ - layers["gatpoly"]).each() if p.holes() > 0]
        print(f"{cell_name} activ_rings {len(holes)}")
        print(f"{cell_name} ring_holes {sum(holes)}")
        print(f"{cell_name} contacts {layers['cont'].count()}")
        print(f"{cell_name} nwell_polygons {layers['nwell'].count()}")
        texts = []
        index = layout.find_layer(*LAYERS["metal3_text"])
        if index is not None:
            it = cell.begin_shapes_rec(index)
            while not it.at_end():
                if it.shape().is_text():
                    texts.append(it.shape().text_string)
                it.next()
        print(f"{cell_name} pin_texts {','.join(sorted(texts)) or '-'}")
        pins = layers["metal3_pin"]
        print(f"{cell_name} pin_shapes {pins.count()}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: read_primitives.py primitives.gds")
    main(sys.argv[1])
