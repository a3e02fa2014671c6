#!/usr/bin/env python3
"""Matching check of the common-centroid groups, run on the GDS (issue 14).

Run with the Python that has the klayout module ($PYTHON_EXE):

  check_matching.py --gds PATH --top CELL
      --group NAME:DEV=drain,gate,source;DEV=drain,gate,source:DUMMYNET  (once per group)
      [--nf NAME:DEV=N,DEV=N]  [--grid UM]

Connectivity (klayout.db.LayoutToNetlist, flat): Activ not under GatPoly is
source/drain diffusion; GatPoly (without the resistor marks PolyRes 128/0 and
RES 24/0, so an rppd body is no conductor) is the gate; Cont joins both to
Metal1, and Via1..TopVia2 join Metal1..TopMetal2. Nets are named by the text
labels of the top cell on the metal text and pin layers (x/25 and x/2); the
labels of the sub-cells (the generator's D, S, G) are local names and are not
read. A channel is GatPoly over Activ with diffusion on two opposite sides.

A channel belongs to a device of a group when its gate net is the device's
gate and its two diffusion nets are the device's drain and source; it is a
dummy of the group when gate and both diffusions are on the group's dummy
net. Fingers are grouped into rows along their current direction (channel
centres across the row equal within half the narrowest channel width). The
terms judged per group:

  fingers      every device has a finger; all device fingers have one channel
               width and length; the count per device equals --nf when given
  centroid_x   the devices' mean channel centres in x differ by less than one
  centroid_y   grid step (--grid, 0.005 um), and the same in y
  orientation  every device finger has its source on the same side
  dummies      the first and the last finger of every row that holds device
               fingers is a dummy (a dummy farther than 1.5 pitches from the
               row's last device finger does not close the row)

Output, one line each (the Tcl side, lib/match.tcl, parses every line):

  MATCH <group> row <n> <y|x>=<um> um: D M1 M2 M2 M1 D
  MATCH <group> <term> pass|FAIL <details>
  MATCH <group> error <message>          (a device without any finger)
  MATCH <group> verdict pass|FAIL
  MATCH error <message>                  (the check cannot run; nothing else follows)

Exit 0 when every group passes, 1 when a group fails, 2 when the check
cannot run (missing, empty or unreadable GDS, no such top cell, a needed net
without a label, bad arguments).
"""

import argparse
import os
import sys
import tempfile
from fractions import Fraction

TERMS = ("fingers", "centroid_x", "centroid_y", "orientation", "dummies")

# GDS layer/datatype, checked against the kit's sg13g2.lyp and its KLayout LVS
# deck (libs.tech/klayout/tech/lvs/rule_decks/layers_definitions.lvs).
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
RESISTOR_MARKS = [(128, 0), (24, 0)]   # PolyRes, RES: poly there is a resistor body
# name, drawing, resistor mark (not conductor), label layers (text, pin)
METALS = [
    ("Metal1", (8, 0), (8, 29), [(8, 25), (8, 2)]),
    ("Metal2", (10, 0), (10, 29), [(10, 25), (10, 2)]),
    ("Metal3", (30, 0), (30, 29), [(30, 25), (30, 2)]),
    ("Metal4", (50, 0), (50, 29), [(50, 25), (50, 2)]),
    ("Metal5", (67, 0), (67, 29), [(67, 25), (67, 2)]),
    ("TopMetal1", (126, 0), (126, 29), [(126, 25), (126, 2)]),
    ("TopMetal2", (134, 0), (134, 29), [(134, 25), (134, 2)]),
]
# the via between METALS[i] and METALS[i + 1]
VIAS = [("Via1", (19, 0)), ("Via2", (29, 0)), ("Via3", (49, 0)), ("Via4", (66, 0)),
        ("TopVia1", (125, 0)), ("TopVia2", (133, 0))]

GDS_HEADER = b"\x00\x06\x00\x02"   # a GDSII stream starts with its HEADER record


class CheckError(Exception):
    """The check cannot run: printed as 'MATCH error ...', exit 2."""


def um(value):
    return "%.4f" % float(value)


# ---------------------------------------------------------------------------
# Arguments

def parse_group(text):
    """NAME:DEV=drain,gate,source;DEV=...:DUMMY -> dict."""
    parts = text.split(":")
    if len(parts) != 3 or not all(p.strip() for p in parts):
        raise CheckError("bad --group '%s': want NAME:DEV=drain,gate,source;DEV=drain,gate,source:DUMMYNET" % text)
    name, devices_text, dummy = (p.strip() for p in parts)
    devices = []
    for item in devices_text.split(";"):
        if "=" not in item:
            raise CheckError("bad --group '%s': device '%s' is not DEV=drain,gate,source" % (text, item))
        dev, nets = item.split("=", 1)
        nets = [n.strip() for n in nets.split(",")]
        if not dev.strip() or len(nets) != 3 or not all(nets):
            raise CheckError("bad --group '%s': device '%s' is not DEV=drain,gate,source" % (text, item))
        devices.append({"name": dev.strip(), "drain": nets[0], "gate": nets[1], "source": nets[2]})
    names = [d["name"] for d in devices]
    if len(devices) < 2 or len(set(names)) != len(names):
        raise CheckError("bad --group '%s': a common-centroid group needs two or more distinct devices" % text)
    return {"name": name, "devices": devices, "dummy": dummy}


def parse_nf(text, groups):
    """NAME:DEV=N,DEV=N -> (name, {dev: n})."""
    if ":" not in text:
        raise CheckError("bad --nf '%s': want NAME:DEV=N,DEV=N" % text)
    name, rest = text.split(":", 1)
    if name not in groups:
        raise CheckError("bad --nf '%s': no --group %s" % (text, name))
    counts = {}
    for item in rest.split(","):
        dev, _, n = item.partition("=")
        if dev not in [d["name"] for d in groups[name]["devices"]] or not n.isdigit() or int(n) < 1:
            raise CheckError("bad --nf '%s': '%s' is not DEV=N for a device of group %s" % (text, item, name))
        counts[dev] = int(n)
    return name, counts


# ---------------------------------------------------------------------------
# Layout and connectivity

def read_layout(db, path, top_name):
    if not os.path.exists(path):
        raise CheckError("GDS %s is missing" % path)
    if os.path.getsize(path) == 0:
        raise CheckError("GDS %s is empty (0 bytes)" % path)
    with open(path, "rb") as handle:
        head = handle.read(4)
    if head != GDS_HEADER:
        raise CheckError("GDS %s is not a GDSII stream (no HEADER record at its start)" % path)
    layout = db.Layout()
    failure, warnings = read_capturing(layout, path)
    if failure is not None:
        raise CheckError("GDS %s cannot be read: %s" % (path, failure))
    if warnings:
        raise CheckError("GDS %s was read with warnings (a damaged stream): %s" % (path, "; ".join(warnings[:3])))
    if layout.cells() == 0:
        raise CheckError("GDS %s holds no cell (an empty layout)" % path)
    if not layout.has_cell(top_name):
        tops = ", ".join(sorted(c.name for c in layout.top_cells()))
        raise CheckError("GDS %s has no cell %s (its top cells: %s)" % (path, top_name, tops))
    return layout, layout.cell(top_name)


def read_capturing(layout, path):
    """Reads the GDS; KLayout's reader prints its warnings on the process's own
    output, so they are taken off file descriptors 1 and 2 and returned.
    Returns (the error message or None, [warning lines])."""
    sys.stdout.flush()
    sys.stderr.flush()
    saved = (os.dup(1), os.dup(2))
    failure = None
    with tempfile.TemporaryFile() as captured:
        os.dup2(captured.fileno(), 1)
        os.dup2(captured.fileno(), 2)
        try:
            layout.read(path)
        except Exception as exc:   # KLayout raises RuntimeError on a damaged stream
            failure = str(exc).splitlines()[0] if str(exc) else repr(exc)
        finally:
            os.dup2(saved[0], 1)
            os.dup2(saved[1], 2)
            os.close(saved[0])
            os.close(saved[1])
        captured.seek(0)
        text = captured.read().decode("utf-8", "replace")
    warnings = [line.strip() for line in text.splitlines()
                if line.strip() and not line.strip().startswith("Warning: In file")]
    return failure, warnings


class Connectivity:
    def __init__(self, db, layout, top):
        self.db = db
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.l2n = l2n

        def original(spec, name):
            return l2n.make_polygon_layer(layout.layer(spec[0], spec[1]), name)

        activ = original(ACTIV, "activ")
        gatpoly = original(GATPOLY, "gatpoly")
        marks = original(RESISTOR_MARKS[0], "polyres")
        for i, spec in enumerate(RESISTOR_MARKS[1:]):
            marks = marks + original(spec, "resmark%d" % i)
        cont = original(CONT, "cont")
        self.poly = gatpoly - marks
        self.channels = (gatpoly & activ) - marks
        self.sd = activ - gatpoly
        l2n.register(self.poly, "poly")
        l2n.register(self.sd, "sd")
        self.metals = []
        for name, drawing, res, _labels in METALS:
            metal = original(drawing, name) - original(res, name + "_res")
            l2n.register(metal, name + "_con")
            self.metals.append(metal)
        vias = [original(spec, name) for name, spec in VIAS]
        l2n.connect(self.sd)
        l2n.connect(self.poly)
        l2n.connect(cont)
        for metal in self.metals:
            l2n.connect(metal)
        for via in vias:
            l2n.connect(via)
        l2n.connect(self.sd, cont)
        l2n.connect(self.poly, cont)
        l2n.connect(cont, self.metals[0])
        for i, via in enumerate(vias):
            l2n.connect(self.metals[i], via)
            l2n.connect(via, self.metals[i + 1])
        l2n.extract_netlist()

    def net_at(self, region, x, y):
        """The net id of region's shape at (x, y) in database units, or None."""
        net = self.l2n.probe_net(region, self.db.Point(int(round(x)), int(round(y))))
        return None if net is None else net.cluster_id

    def labels(self):
        """{net id: set of names} from the top cell's texts on the metal label layers;
        and [(name, x, y)] of the labels that sit on no metal of their layer."""
        names = {}
        loose = []
        for index, (_name, _drawing, _res, label_layers) in enumerate(METALS):
            for spec in label_layers:
                li = self.layout.find_layer(spec[0], spec[1])
                if li is None:
                    continue
                for shape in self.top.shapes(li).each():
                    if not shape.is_text():
                        continue
                    text = shape.text
                    net = self.net_at(self.metals[index], text.x, text.y)
                    if net is None:
                        loose.append((text.string, text.x * self.dbu, text.y * self.dbu))
                    else:
                        names.setdefault(net, set()).add(text.string)
        return names, loose


# ---------------------------------------------------------------------------
# Fingers

SIDES = {"x": ("left", "right"), "y": ("below", "above")}


def find_fingers(conn, net_names):
    """Every channel with a named gate and two named diffusion sides."""
    fingers = []
    step = 2   # database units past the channel edge: inside the diffusion
    for polygon in conn.channels.each():
        box = polygon.bbox()
        cx2 = box.left + box.right   # twice the centre, exact in database units
        cy2 = box.bottom + box.top
        gate = conn.net_at(conn.poly, cx2 / 2, cy2 / 2)
        probes = {
            "left": conn.net_at(conn.sd, box.left - step, cy2 / 2),
            "right": conn.net_at(conn.sd, box.right + step, cy2 / 2),
            "below": conn.net_at(conn.sd, cx2 / 2, box.bottom - step),
            "above": conn.net_at(conn.sd, cx2 / 2, box.top + step),
        }
        axis = None
        if probes["left"] is not None and probes["right"] is not None:
            axis = "x"
        elif probes["below"] is not None and probes["above"] is not None:
            axis = "y"
        if gate is None or axis is None:
            continue
        first, second = SIDES[axis]
        fingers.append({
            "cx2": cx2, "cy2": cy2, "axis": axis,
            "length": box.width() if axis == "x" else box.height(),
            "width": box.height() if axis == "x" else box.width(),
            "gate": net_names.get(gate),
            "sides": {first: net_names.get(probes[first]), second: net_names.get(probes[second])},
        })
    return fingers


def classify(finger, group):
    """(device name, source side) or ("D", None) for a dummy, or None."""
    a, b = finger["sides"].values()
    if finger["gate"] == group["dummy"] and a == group["dummy"] and b == group["dummy"]:
        return "D", None
    for dev in group["devices"]:
        if finger["gate"] != dev["gate"] or sorted([a, b]) != sorted([dev["drain"], dev["source"]]):
            continue
        for side, net in finger["sides"].items():
            if net == dev["source"]:
                return dev["name"], side
    return None


def where(finger, dbu):
    return "x=%s y=%s um" % (um(finger["cx2"] * dbu / 2), um(finger["cy2"] * dbu / 2))


def make_rows(members):
    """Rows of fingers that hold at least one device finger, each sorted along its axis."""
    rows = []
    for axis in ("x", "y"):
        across = "cy2" if axis == "x" else "cx2"
        along = "cx2" if axis == "x" else "cy2"
        fingers = sorted((f for f in members if f["axis"] == axis), key=lambda f: f[across])
        if not fingers:
            continue
        tolerance = min(f["width"] for f in fingers)   # half the narrowest width, in doubled units
        clusters = [[fingers[0]]]
        for finger in fingers[1:]:
            if finger[across] - clusters[-1][-1][across] <= tolerance:
                clusters[-1].append(finger)
            else:
                clusters.append([finger])
        for cluster in clusters:
            cluster.sort(key=lambda f: f[along])
            devices = [f for f in cluster if f["role"] != "D"]
            if not devices:
                continue
            positions = [f[along] for f in devices]
            gaps = [b - a for a, b in zip(positions, positions[1:]) if b > a]
            if not gaps:
                all_positions = [f[along] for f in cluster]
                gaps = [b - a for a, b in zip(all_positions, all_positions[1:]) if b > a]
            reach = 1.5 * min(gaps) if gaps else 0
            low, high = positions[0] - reach, positions[-1] + reach
            row = [f for f in cluster if low <= f[along] <= high]
            mean = sum(Fraction(f[across]) for f in row) / len(row)
            rows.append({"axis": axis, "fingers": row, "across2": mean})
    rows.sort(key=lambda r: (r["axis"], -r["across2"]))
    return rows


# ---------------------------------------------------------------------------
# Judging one group: returns the printed lines and whether it passed.

def judge_group(group, fingers, nf, grid, dbu):
    name = group["name"]
    lines = []
    members = []
    for finger in fingers:
        found = classify(finger, group)
        if found is not None:
            member = dict(finger)
            member["role"], member["source_side"] = found
            members.append(member)
    device_names = [d["name"] for d in group["devices"]]
    by_device = {dev: [m for m in members if m["role"] == dev] for dev in device_names}
    missing = [d for d in group["devices"] if not by_device[d["name"]]]
    if missing:
        for dev in missing:
            lines.append("MATCH %s error no finger of %s (gate %s, drain %s, source %s) was found in the layout"
                         % (name, dev["name"], dev["gate"], dev["drain"], dev["source"]))
        lines.append("MATCH %s verdict FAIL" % name)
        return lines, False

    rows = make_rows(members)
    for i, row in enumerate(rows, 1):
        across = "y" if row["axis"] == "x" else "x"
        lines.append("MATCH %s row %d %s=%s um: %s" % (name, i, across, um(row["across2"] * dbu / 2),
                                                      " ".join(f["role"] for f in row["fingers"])))
    results = {}
    dummies = sum(len(r["fingers"]) - sum(1 for f in r["fingers"] if f["role"] != "D") for r in rows)

    # fingers
    counts = " ".join("%s %d" % (dev, len(by_device[dev])) for dev in device_names)
    problems = []
    device_fingers = [m for m in members if m["role"] != "D"]
    sizes = {}
    for finger in device_fingers:
        sizes.setdefault((finger["width"], finger["length"]), []).append(finger)
    if len(sizes) > 1:
        common = max(sizes, key=lambda k: len(sizes[k]))
        for size, odd in sizes.items():
            if size == common:
                continue
            for finger in odd:
                problems.append("%s finger at %s has channel W %s L %s um, the others W %s L %s um"
                                % (finger["role"], where(finger, dbu), um(size[0] * dbu), um(size[1] * dbu),
                                   um(common[0] * dbu), um(common[1] * dbu)))
    for dev in device_names:
        if nf and dev in nf and len(by_device[dev]) != nf[dev]:
            problems.append("%s has %d fingers, %d stated" % (dev, len(by_device[dev]), nf[dev]))
    stated = (" (stated %s)" % " ".join("%s %d" % (d, nf[d]) for d in device_names if d in nf)) if nf else ""
    results["fingers"] = (not problems, "%s dummies %d rows %d%s%s" % (
        counts, dummies, len(rows), stated, (": " + "; ".join(problems)) if problems else ""))

    # centroids: each device's mean channel centre, in doubled database units
    grid2 = Fraction(2 * round(grid / dbu))
    for axis, key in (("x", "cx2"), ("y", "cy2")):
        means = {dev: sum(Fraction(f[key]) for f in by_device[dev]) / len(by_device[dev]) for dev in device_names}
        spread = max(means.values()) - min(means.values())
        text = " ".join("%s %s" % (dev, um(means[dev] * dbu / 2)) for dev in device_names) + " um"
        ok = spread < grid2
        if not ok:
            text += ": the centroids differ by %s um; they must differ by less than one grid step (%s um)" % (
                um(spread * dbu / 2), um(grid))
        results["centroid_" + axis] = (ok, text)

    # orientation: the side of the source, the same for every device finger
    tally = {}
    for finger in device_fingers:
        tally.setdefault(finger["source_side"], []).append(finger)
    first_side = device_fingers[0]["source_side"]
    common = max(tally, key=lambda s: (len(tally[s]), s == first_side))
    if len(tally) == 1:
        results["orientation"] = (True, "source on the %s in all %d fingers" % (common, len(device_fingers)))
    else:
        odd = ["%s finger at %s has its source on the %s" % (f["role"], where(f, dbu), f["source_side"])
               for side, group_fingers in sorted(tally.items()) if side != common for f in group_fingers]
        results["orientation"] = (False, "%s; the other %d fingers have it on the %s" % (
            "; ".join(odd), len(tally[common]), common))

    # dummies: both ends of every row
    problems = []
    for i, row in enumerate(rows, 1):
        ends = (("first", row["fingers"][0]), ("last", row["fingers"][-1]))
        for label, finger in ends:
            if finger["role"] != "D":
                problems.append("row %d: the %s finger is %s at %s, not a dummy" % (i, label, finger["role"],
                                                                                  where(finger, dbu)))
    if problems:
        results["dummies"] = (False, "; ".join(problems))
    else:
        results["dummies"] = (True, "every row (%d) starts and ends with a dummy on %s" % (len(rows), group["dummy"]))

    for term in TERMS:
        ok, text = results[term]
        lines.append("MATCH %s %s %s %s" % (name, term, "pass" if ok else "FAIL", text))
    passed = all(results[t][0] for t in TERMS)
    lines.append("MATCH %s verdict %s" % (name, "pass" if passed else "FAIL"))
    return lines, passed


def run(args):
    groups = {}
    order = []
    for text in args.group:
        group = parse_group(text)
        if group["name"] in groups:
            raise CheckError("group %s is given twice" % group["name"])
        groups[group["name"]] = group
        order.append(group["name"])
    if not order:
        raise CheckError("no --group was given")
    nf = {}
    for text in args.nf or []:
        name, counts = parse_nf(text, groups)
        nf[name] = counts
    if not args.grid > 0:
        raise CheckError("--grid must be positive")

    import klayout.db as db
    layout, top = read_layout(db, args.gds, args.top)
    conn = Connectivity(db, layout, top)
    dbu = layout.dbu
    names, loose = conn.labels()

    needed = set()
    for group in groups.values():
        needed.add(group["dummy"])
        for dev in group["devices"]:
            needed.update((dev["drain"], dev["gate"], dev["source"]))
    labelled = set().union(*names.values()) if names else set()
    unlabelled = sorted(needed - labelled)
    if unlabelled:
        beside = ["%s at x=%s y=%s um" % (n, um(x), um(y)) for n, x, y in loose if n in unlabelled]
        raise CheckError("net(s) %s have no label on any metal of top cell %s: the check names nets by labels%s"
                         % (", ".join(unlabelled), args.top,
                            (" (labels on no metal: %s)" % ", ".join(beside)) if beside else ""))
    net_names = {}
    for net, labels in names.items():
        if len(labels) > 1 and labels & needed:
            raise CheckError("one net carries the labels %s (a short, or two names on one net)"
                             % ", ".join(sorted(labels)))
        net_names[net] = sorted(labels)[0] if len(labels) == 1 else "/".join(sorted(labels))

    fingers = find_fingers(conn, net_names)
    all_passed = True
    for name in order:
        lines, passed = judge_group(groups[name], fingers, nf.get(name), args.grid, dbu)
        for line in lines:
            print(line)
        all_passed = all_passed and passed
    return 0 if all_passed else 1


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--gds", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--group", action="append", default=[],
                        help="NAME:DEV=drain,gate,source;DEV=drain,gate,source:DUMMYNET")
    parser.add_argument("--nf", action="append", help="NAME:DEV=N,DEV=N (fingers stated per device)")
    parser.add_argument("--grid", type=float, default=0.005, help="grid step in um (0.005)")
    args = parser.parse_args()
    try:
        code = run(args)
    except CheckError as exc:
        print("MATCH error %s" % exc)
        code = 2
    sys.stdout.flush()
    sys.exit(code)


if __name__ == "__main__":
    main()
