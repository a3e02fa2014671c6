#!/usr/bin/env python3
"""Writes a synthetic GDS for tests/match.test (layout/check_matching.py): rows of
simple single-finger transistors of the matched groups, at test time (no GDS is
committed). Run with $PYTHON_EXE (the Python that has the klayout module).

Each finger: an Activ rectangle, a vertical GatPoly strip across it that runs
on to a gate head with Cont and a Metal1 pad above the diffusion, a Cont and a
Metal1 pad on the diffusion at each side (source on the left), and Metal1
lines from the pads to one Metal2 strap per net (Via1 where they meet):
diffusion nets below the row, gate nets above. Each strap carries a text
label (Metal2 text 10/25 for the internal nets, pin 10/2 for the ports).

  pair: M1 (drain mirror, gate inn, source tail) = A, M2 (stage1, inp, tail) = B,
        dummies (D) on vdd; one row D A B B A A B B A D; n-well and pSD drawn over it
  load: M3 (mirror, mirror, vss) = A, M4 (stage1, mirror, vss) = B, dummies on
        vss; one row D A B B A D
  --pattern GROUP:ROW[,ROW...] draws other rows (pair:DABBAD,DABBAD: two rows)

Beside them, as in a real layout: in the pair's first row, a transistor of
another device (gate ibias, drain and source vdd: M9's nets) three pitches to
the left and a dummy on vdd three pitches to the right of the row (the bias
group's, out of the row's reach); an rppd-like GatPoly resistor (PolyRes
128/0 over its body) between stage1 and a net labelled rzcc.

Planted variants (each names a group, pair or load):
  --order-aabb G      rows in the order A A B B ... instead of A B B A ...
  --drop-dummy G      no dummy at the right end of the group's first row
  --flip G            the group's first B finger with source and drain swapped
  --shift G:AXIS:NM   the B fingers of the group's last row moved by NM nm in x or y
  --drop-label NET    no label on NET
  --drop-polyres      the resistor without its PolyRes mark (its body joins stage1 and rzcc)
  --empty             a GDS with no cell at all
"""

import argparse

import klayout.db as db

GROUPS = {
    "pair": {"A": ("mirror", "inn", "tail"), "B": ("stage1", "inp", "tail"), "D": "vdd"},
    "load": {"A": ("mirror", "mirror", "vss"), "B": ("stage1", "mirror", "vss"), "D": "vss"},
}
PORTS = {"inp", "inn", "out", "vdd", "vss", "ibias"}
PITCH = 2200          # nm, finger to finger
LAYERS = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
          "metal2": (10, 0), "text2": (10, 25), "pin2": (10, 2), "nwell": (31, 0), "psd": (14, 0),
          "polyres": (128, 0)}


class Writer:
    def __init__(self, top_name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top_name)
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def text(self, layer, name, x, y):
        self.top.shapes(self.index[layer]).insert(db.Text(name, db.Trans(x, y)))

    def contact(self, x, y):
        """Cont with a Metal1 pad, centred on (x, y)."""
        self.box("cont", x - 80, y - 80, x + 80, y + 80)
        self.box("metal1", x - 150, y - 150, x + 150, y + 150)

    def via(self, x, y):
        self.box("via1", x - 100, y - 100, x + 100, y + 100)


def finger(w, x, y, source_y, gate_y, drain_y, flip=False):
    """One finger with its lower-left diffusion corner at (x, y), its pads run to
    the straps at source_y, gate_y and drain_y; the source on the left (on the
    right when flip)."""
    w.box("activ", x, y, x + 1700, y + 1000)
    w.box("gatpoly", x + 600, y - 300, x + 1100, y + 1900)
    left, right = (drain_y, source_y) if flip else (source_y, drain_y)
    for pad_x, strap_y in ((x + 300, left), (x + 1400, right)):
        w.contact(pad_x, y + 500)
        w.box("metal1", pad_x - 150, y + 500, pad_x + 150, strap_y - 200)
        w.via(pad_x, strap_y)
    w.contact(x + 850, y + 1650)
    w.box("metal1", x + 700, y + 1650, x + 1000, gate_y + 200)
    w.via(x + 850, gate_y)


def draw_row(w, group, roles, y, plant, first_row, last_row, extras):
    """One row of the group at height y; returns its labels [(net, x, y)]."""
    nets = GROUPS[group]
    dummy = nets["D"]
    devices = [nets["A"], nets["B"]] + ([extras["other"]] if "other" in extras else [])
    # diffusion nets on straps below the row, gate nets on straps above
    below = sorted({d[0] for d in devices} | {d[2] for d in devices} | {dummy})
    above = sorted({d[1] for d in devices} | {dummy})
    low = {net: y - 1000 - 1000 * i for i, net in enumerate(below)}
    high = {net: y + 2600 + 1000 * i for i, net in enumerate(above)}
    xs = [PITCH * i for i in range(len(roles))]
    axis, nm = plant.get("shift", (None, 0)) if last_row else (None, 0)
    to_flip = bool(plant.get("flip")) and first_row
    for role, x in zip(roles, xs):
        drain, gate, source = (dummy, dummy, dummy) if role == "D" else nets[role]
        dx = nm if role == "B" and axis == "x" else 0
        dy = nm if role == "B" and axis == "y" else 0
        flip = role == "B" and to_flip
        to_flip = to_flip and not flip
        finger(w, x + dx, y + dy, low[source], high[gate], low[drain], flip)
    # beside the row (the pair's first row): another device's finger three
    # pitches to the left, a dummy on the same net three pitches to the right
    spots = []
    if "other" in extras:
        spots.append((xs[0] - 3 * PITCH, extras["other"]))
        spots.append((xs[-1] + 3 * PITCH, (dummy, dummy, dummy)))
    for x, (drain, gate, source) in spots:
        finger(w, x, y, low[source], high[gate], low[drain])
    x_low = min([xs[0]] + [s[0] for s in spots]) - 1000
    x_high = max([xs[-1]] + [s[0] for s in spots]) + 2700
    labels = []
    for straps in (low, high):
        for net, strap_y in straps.items():
            w.box("metal2", x_low, strap_y - 200, x_high, strap_y + 200)
            labels.append((net, x_low + 300, strap_y))
    if group == "pair":
        w.box("nwell", x_low - 500, y - 1000, x_high + 500, y + 2200)
        w.box("psd", x_low, y - 300, x_high, y + 1300)
    return labels


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("--top", default="matching_rows")
    parser.add_argument("--pattern", action="append", default=[],
                        help="GROUP:ROW[,ROW] rows of D (dummy), A and B; default pair:DABBAABBAD, load:DABBAD")
    parser.add_argument("--order-aabb", choices=GROUPS)
    parser.add_argument("--drop-dummy", choices=GROUPS)
    parser.add_argument("--flip", choices=GROUPS)
    parser.add_argument("--shift", help="GROUP:AXIS:NM")
    parser.add_argument("--drop-label", action="append", default=[])
    parser.add_argument("--drop-polyres", action="store_true")
    parser.add_argument("--empty", action="store_true")
    args = parser.parse_args()

    if args.empty:
        layout = db.Layout()
        layout.write(args.out)
        return

    plants = {g: {} for g in GROUPS}
    if args.flip:
        plants[args.flip]["flip"] = True
    if args.shift:
        group, axis, nm = args.shift.split(":")
        plants[group]["shift"] = (axis, int(nm))

    w = Writer(args.top)
    rows = {"pair": ["DABBAABBAD"], "load": ["DABBAD"]}
    for text in args.pattern:
        group, _, patterns = text.partition(":")
        rows[group] = patterns.split(",")
        if group not in GROUPS or not all(r and set(r) <= set("DAB") for r in rows[group]):
            parser.error("bad --pattern %s" % text)
    for group in GROUPS:
        if args.order_aabb == group:
            rows[group] = ["D" + "".join("AABB"[i % 4] for i in range(len(r) - 2)) + "D" for r in rows[group]]
        if args.drop_dummy == group:
            rows[group][0] = rows[group][0][:-1]
    labels = []
    origins = {"pair": 0, "load": -30000}
    for group in GROUPS:
        for i, roles in enumerate(rows[group]):
            extras = {"other": ("vdd", "ibias", "vdd")} if group == "pair" and i == 0 else {}
            labels += draw_row(w, group, roles, origins[group] + 12000 * i, plants[group],
                               i == 0, i == len(rows[group]) - 1, extras)
    # the rppd-like resistor: GatPoly body under PolyRes, contacts at both ends
    rx, ry = 30000, -40000
    w.box("gatpoly", rx, ry, rx + 6000, ry + 500)
    if not args.drop_polyres:
        w.box("polyres", rx + 600, ry - 100, rx + 5400, ry + 600)
    for end_x, net in ((rx + 250, "stage1"), (rx + 5750, "rzcc")):
        w.contact(end_x, ry + 250)
        w.via(end_x, ry + 250)
        w.box("metal2", end_x - 300, ry - 50, end_x + 300, ry + 550)
        labels.append((net, end_x, ry + 250))
    for net, x, y in labels:
        if net in args.drop_label:
            continue
        w.text("pin2" if net in PORTS else "text2", net, x, y)
    w.layout.write(args.out)


if __name__ == "__main__":
    main()
