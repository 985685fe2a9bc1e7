# gb_core layout
import math
import os
import re
import subprocess
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    sys.exit("gb_core.py: the klayout module is missing; run with $PYTHON_EXE (/opt/eda/bin/python3)")

ROOT = Path(__file__).resolve().parents[1]
SCHEMATICS = [ROOT / "cells/gb_core.sp", ROOT / "cells/gb_startup.sp"]
TOP = "gb_core"
OUT = ROOT / "build/gds/gb_core.gds"
DEVICE_DIR = ROOT / "build/gds/devices"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"

# GDS layers
LI, MCON, MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (
    (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20))
TAP, LICON, PSDM = (65, 44), (66, 44), (94, 20)
POLY, POLY_RES, URPM, NPC = (66, 20), (66, 13), (79, 20), (95, 20)
MET3_LABEL = (70, 5)

# drawing rules used here, um
FINGER_W_MAX = 16.0
RES_LEG_MAX = 70.0
RES_SPACING = 0.48
RES_RING_CLEAR = 1.0
TRACK_W, TRACK_PITCH = 0.36, 0.9
VIA2_PAD_W, VIA2_PAD_H, MET2_SPACE = 0.28, 0.37, 0.14
VIA2_W, VIA2_SPACE = 0.2, 0.2
STRAP_W = 0.2
SPINE_W, SPINE_PITCH = 0.4, 0.9
ROW_GAP = 1.5
NMOS_GAP, PMOS_GAP = 0.7, 0.0
ROW_WIDTH_MAX = 160.0
PNP_PITCH = 7.0
PNP_GROUP_GAP = 2.0
PNP_STRAP_STEP = 0.6
PNP_RING_IN, PNP_RING_W = 0.6, 0.41

# matched groups, by schematic name
PMOS_PAIRS = [("xmp1", "xmp2"), ("xmp1c", "xmp2c")]
NMOS_PAIRS = [("xmn1", "xmn2"), ("xmn1c", "xmn2c")]
RES_PAIR = ("xrvbe1", "xrvbe2")
RES_BESIDE = ["xrptat"]
PNP_CENTRES = ["xq1", "xsu_xqx"]


class Device:
    def __init__(self, name, model, nodes, params):
        self.name, self.model, self.nodes, self.params = name, model, nodes, params

    @property
    def kind(self):
        if "pnp" in self.model:
            return "pnp"
        if "res_" in self.model:
            return "res"
        if "pfet" in self.model:
            return "pfet"
        if "nfet" in self.model:
            return "nfet"
        raise SystemExit(f"gb_core.py: no drawing for {self.name} ({self.model})")


# read the schematic
def read_subcircuits(paths):
    subcircuits = {}
    current = None
    for path in paths:
        for raw in path.read_text().splitlines():
            line = raw.split(" $ ")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                current = {"ports": words[2:], "devices": []}
                subcircuits[words[1]] = current
            elif key == ".ends":
                current = None
            elif current is not None and key.startswith("x"):
                params = dict(word.split("=", 1) for word in words if "=" in word)
                plain = [word for word in words[1:] if "=" not in word]
                current["devices"].append((words[0], plain[:-1], plain[-1], params))
    return subcircuits


def flatten(subcircuits, name, prefix="", netmap=None):
    devices = []
    for inst, nodes, model, params in subcircuits[name]["devices"]:
        nets = [netmap.get(node, prefix + node) if netmap is not None else node for node in nodes]
        if model in subcircuits:
            inner = dict(zip(subcircuits[model]["ports"], nets))
            devices += flatten(subcircuits, model, f"{prefix}{inst}_", inner)
        else:
            params = {key: float(value) for key, value in params.items()}
            devices.append(Device(prefix + inst, model, nets, params))
    return devices


# device cells from the kit's Magic generators
def generator_cells(devices):
    cells = {}
    for device in devices:
        if device.kind in ("nfet", "pfet"):
            width = device.params["w"]
            fingers = max(1, math.ceil(width / FINGER_W_MAX - 1e-9))
            while fingers < 64 and abs(round(width / fingers * 200) - width / fingers * 200) > 1e-6:
                fingers += 1
            finger_w = round(width / fingers, 3)
            length = device.params["l"]
            cell = f"{device.kind}_w{finger_w:g}_l{length:g}".replace(".", "p")
            cells[cell] = (device.model, f"w {finger_w:g} l {length:g} nf 1", "")
            device.unit, device.count = cell, fingers
        elif device.kind == "res":
            length = device.params["l"]
            legs = resistor_legs(length)
            name = device.model.split("__")[1]
            if legs == 1:
                cell = f"{name}_l{length:g}".replace(".", "p")
                cells[cell] = (device.model, f"l {length:g} guard 0 vias 0", "")
                leg = length
            else:
                leg = snake_leg(device.model, length, legs)
                cell = f"{name}_l{length:g}_x{legs}".replace(".", "p")
                cells[cell] = (device.model, f"l {leg:g} nx {legs} snake 1 guard 0 vias 0", "extract")
            dummy = f"{name}_l{leg:g}".replace(".", "p")
            cells[dummy] = (device.model, f"l {leg:g} guard 0 vias 0", "")
            device.unit, device.count, device.dummy, device.legs = cell, 1, dummy, legs
        else:
            device.unit, device.count = PNP_CELL, 1
    return cells


# bent resistors
BEND_LOSS = {}


def resistor_legs(length):
    legs = max(1, math.ceil(length / RES_LEG_MAX - 1e-9))
    return legs + legs % 2 if legs > 1 else 1


def extracted_length(cell):
    text = (DEVICE_DIR / f"{cell}.spice").read_text()
    lengths = re.findall(r"^X\S*\s.*sky130_fd_pr__res_\S+.*\sl=([0-9.eE+-]+)", text, re.M)
    if len(lengths) != 1:
        sys.exit(f"gb_core.py: Magic extracted {len(lengths)} resistors from {cell}")
    return float(lengths[0])


def snake_leg(model, length, legs):
    """leg length that gives the bent body the schematic's length

    Magic extracts a bent body shorter than its legs' sum by a fixed amount for each
    bend, so a probe with plain legs measures that loss once for each shape. Legs are
    kept on a 10 nm grid, because a leg on an odd 5 nm step extracted 0.9 um long."""
    key = (model, legs)
    if key not in BEND_LOSS:
        probe = f"probe_{model.split('__')[1]}_x{legs}"
        plain = round(length / legs, 2)
        draw_cells({probe: (model, f"l {plain:g} nx {legs} snake 1 guard 0 vias 0", "extract")}, clean=False)
        BEND_LOSS[key] = legs * plain - extracted_length(probe)
    return round((length + BEND_LOSS[key]) / legs, 2)


def draw_cells(cells, clean=True):
    DEVICE_DIR.mkdir(parents=True, exist_ok=True)
    if clean:
        for stale in DEVICE_DIR.glob("*"):
            if not stale.name.startswith("probe_"):
                stale.unlink()
    listing = DEVICE_DIR / "devices.txt"
    listing.write_text("".join(f"{cell} {model} {{{params}}} {extract}\n".rstrip() + "\n"
                               for cell, (model, params, extract) in cells.items()))
    env = dict(os.environ, GB_DEVICE_LIST=str(listing), GB_DEVICE_DIR=str(DEVICE_DIR))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(PDK / "libs.tech/magic/sky130A.magicrc"),
               str(ROOT / "layout/devices.tcl")]
    result = subprocess.run(command, env=env, capture_output=True, text=True, cwd=DEVICE_DIR)
    missing = [cell for cell in cells if not (DEVICE_DIR / f"{cell}.gds").exists()]
    if result.returncode != 0 or missing:
        sys.exit(f"gb_core.py: Magic did not draw {missing or 'every cell'}\n{result.stdout}\n{result.stderr}")


# geometry helpers
class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)
        self.layers = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x1, y1, x2, y2):
        self.top.shapes(self.layer(spec)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def snap(self, value):
        return round(value * 100) / 100

    def square(self, spec, x, y, size):
        self.box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def rect(self, spec, x, y, width, height):
        self.box(spec, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, spec, text, x, y):
        self.top.shapes(self.layer(spec)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def via1(self, x, y):
        x, y = self.snap(x), self.snap(y)
        self.rect(MET1, x, y, 0.26, 0.32)
        self.square(VIA1, x, y, 0.15)
        self.rect(MET2, x, y, 0.26, 0.32)

    def via2(self, x, y):
        x, y = self.snap(x), self.snap(y)
        self.rect(MET2, x, y, VIA2_PAD_W, VIA2_PAD_H)
        self.square(VIA2, x, y, VIA2_W)

    def via3(self, x, y):
        x, y = self.snap(x), self.snap(y)
        self.square(VIA3, x, y, 0.2)

    def contact(self, x, y):
        """li to met1, then up to met2"""
        x, y = self.snap(x), self.snap(y)
        self.mcon(x, y)
        self.square(VIA1, x, y, 0.15)
        self.rect(MET2, x, y, 0.26, 0.32)

    def mcon(self, x, y):
        x, y = self.snap(x), self.snap(y)
        self.square(LI, x, y, 0.25)
        self.square(MCON, x, y, 0.17)
        self.square(MET1, x, y, 0.35)

    def tap_ring(self, xl, yl, xh, yh, ring_w):
        """substrate tap ring, sides from xl to xh + ring_w and from yl to yh + ring_w"""
        for spec, grow in ((TAP, 0), (LI, 0), (MET1, 0), (PSDM, 0.125)):
            self.box(spec, xl - grow, yl - grow, xh + ring_w + grow, yl + ring_w + grow)
            self.box(spec, xl - grow, yh - grow, xh + ring_w + grow, yh + ring_w + grow)
            self.box(spec, xl - grow, yl - grow, xl + ring_w + grow, yh + ring_w + grow)
            self.box(spec, xh - grow, yl - grow, xh + ring_w + grow, yh + ring_w + grow)
        mid = ring_w / 2
        points = []
        k = 0
        while xl + mid + 0.4 + k * 0.51 < xh + mid - 0.4:
            t = xl + mid + 0.4 + k * 0.51
            points += [(t, yl + mid), (t, yh + mid)]
            k += 1
        k = 0
        while yl + mid + 0.4 + k * 0.51 < yh + mid - 0.4:
            t = yl + mid + 0.4 + k * 0.51
            points += [(xl + mid, t), (xh + mid, t)]
            k += 1
        for cx, cy in points:
            self.square(LICON, cx, cy, 0.17)
            self.square(MCON, cx, cy, 0.17)


# terminals of a generated cell, in the cell's own frame
def cell_terminals(layout, cell, kind):
    dbu = layout.dbu
    metal = [p.bbox().to_dtype(dbu) for p in db.Region(cell.shapes(layout.layer(*MET1))).merged().each()]
    rings = [p.bbox().to_dtype(dbu) for p in db.Region(cell.shapes(layout.layer(*LI))).merged().each()
             if p.holes() > 0]
    ring = max(rings, key=lambda b: b.width()) if rings else None
    body = (ring.left + 0.085, ring.top - 0.085) if ring else None
    if kind in ("nfet", "pfet"):
        stripes = sorted((b for b in metal if b.height() > b.width()), key=lambda b: b.center().x)
        gate = max((b for b in metal if b.width() >= b.height()), key=lambda b: b.center().y)
        return {"d": (stripes[0].center().x, stripes[0].center().y),
                "g": (gate.center().x, gate.center().y),
                "s": (stripes[-1].center().x, stripes[-1].center().y),
                "b": body, "box": cell.dbbox()}
    if kind == "res":
        def extent(spec):
            region = db.Region(cell.shapes(layout.layer(*spec)))
            return region.bbox().to_dtype(dbu) if not region.is_empty() else None
        pads = [p.bbox().to_dtype(dbu) for p in db.Region(cell.shapes(layout.layer(*LI))).merged().each()]
        return {"pads": pads, "poly": extent(POLY), "body": extent(POLY_RES), "box": cell.dbbox(),
                "fill": {spec: extent(spec) for spec in (URPM, PSDM, NPC) if extent(spec)}}
    emitter = max(metal, key=lambda b: b.area())
    return {"e": (emitter.center().x, emitter.center().y), "box": cell.dbbox()}


def on_grid(value):
    return round(value / 0.005) * 0.005


class ResistorBlock:
    """resistors side by side in one tap ring, legs upright, every contact at the top"""

    def __init__(self, terminals):
        self.terminals = terminals
        self.items = []          # (cell, flipped, nets of the ends left to right, or bottom then top)
        self.width = self.height = 0.0

    def add(self, cell, nets, flipped=False):
        self.items.append((cell, flipped, nets))

    def add_resistor(self, device, vss, mirrored=False):
        first, second = device.nodes[:2]
        if device.legs > 1:
            # A bent body with an even number of legs has both ends on one side, so it
            # is flipped to bring them to the top. Its mirror image is itself, so the
            # mirrored twin only swaps its ends.
            self.add(device.unit, [second, first] if mirrored else [first, second], flipped=True)
        else:
            self.add(device.unit, [first, second] if first == vss else [second, first])

    def plan(self):
        """place the cells and find their terminals, in the block's own frame"""
        edge = PNP_RING_W + RES_RING_CLEAR
        self.placed, self.terms = [], []
        right = None
        for cell, flipped, nets in self.items:
            info = self.terminals[cell]
            x0 = edge - info["box"].left if right is None else right + RES_SPACING - info["poly"].left
            right = x0 + info["poly"].right
            # A narrow straight body's bottom strap steps out to its right, into the gap.
            if not flipped and min(pad.width() for pad in info["pads"]) < 1.6:
                right += 1.0
            # bodies centred on one line
            y0 = on_grid(info["body"].center().y) if flipped else -on_grid(info["body"].center().y)
            self.placed.append((cell, flipped, x0, y0, nets))
        lowest = min(self.frame(item, self.terminals[item[0]]["box"]).bottom for item in self.placed)
        self.placed = [(cell, flipped, x0, y0 + edge - lowest, nets) for cell, flipped, x0, y0, nets in self.placed]
        boxes = [self.frame(item, self.terminals[item[0]]["box"]) for item in self.placed]
        self.width = on_grid(max(box.right for box in boxes) + edge)
        self.height = on_grid(max(box.top for box in boxes) + edge)

        for item in self.placed:
            cell, _, _, _, nets = item
            pads = sorted((self.frame(item, pad) for pad in self.terminals[cell]["pads"]),
                          key=lambda box: (round(box.center().x, 2), box.center().y))
            if len(pads) != len(nets):
                sys.exit(f"gb_core.py: {cell} has {len(pads)} ends, not {len(nets)}")
            stacked = len(pads) == 2 and abs(pads[0].center().x - pads[1].center().x) < 0.01
            for index, (pad, net) in enumerate(zip(pads, nets)):
                x, y = pad.center().x, pad.center().y
                strap = x
                if stacked and pad.width() >= 1.6:
                    # Two straps leave a straight body's ends side by side.
                    x = strap = x + (0.7 if index else -0.7)
                elif stacked and index == 0:
                    # A narrow end leaves no room for two straps, so the bottom one steps out to the right.
                    strap = pad.right + 0.45
                self.terms.append((net, x, y, strap))

    def frame(self, item, box):
        _, flipped, x0, y0, _ = item
        if flipped:
            return db.DBox(box.left + x0, y0 - box.top, box.right + x0, y0 - box.bottom)
        return db.DBox(box.left + x0, box.bottom + y0, box.right + x0, box.top + y0)

    def draw(self, drawing, base_x, base_y, vss):
        layout = drawing.layout
        for cell, flipped, x0, y0, _ in self.placed:
            trans = db.DTrans(db.DTrans.M0 if flipped else db.DTrans.R0, db.DVector(base_x + x0, base_y + y0))
            drawing.top.insert(db.DCellInstArray(layout.cell(cell).cell_index(), trans))

        # implants joined across the gaps between cells
        for spec in (URPM, PSDM, NPC):
            boxes = [self.frame(item, self.terminals[item[0]]["fill"][spec]) for item in self.placed
                     if spec in self.terminals[item[0]]["fill"]]
            if boxes:
                drawing.box(spec, base_x + min(b.left for b in boxes), base_y + min(b.bottom for b in boxes),
                            base_x + max(b.right for b in boxes), base_y + max(b.top for b in boxes))

        terms = []
        for net, x, y, strap in self.terms:
            x, y, strap = drawing.snap(base_x + x), drawing.snap(base_y + y), drawing.snap(base_x + strap)
            drawing.mcon(x, y)
            if strap != x:
                drawing.box(MET1, x, y - 0.15, strap, y + 0.15)
            drawing.via1(strap, y)
            terms.append((net, strap, y))

        # substrate tap ring
        ring_w = PNP_RING_W
        xh, yh = base_x + self.width - ring_w, base_y + self.height - ring_w
        drawing.tap_ring(base_x, base_y, xh, yh, ring_w)
        drawing.via1(base_x + 1.2, yh + ring_w / 2)
        terms.append((vss, drawing.snap(base_x + 1.2), drawing.snap(yh + ring_w / 2)))
        return terms


class Row:
    """devices side by side, every terminal strapped up to the channel above"""

    def __init__(self, name, lead=0.0):
        self.name = name
        self.units = []          # (cell name, x offset, terminal nets)
        self.lead = lead
        self.width = lead

    def add(self, cell, nets, terminals, gap):
        box = terminals[cell]["box"]
        if self.width > 0:
            self.width += gap
        self.units.append((cell, self.width - box.left, nets))
        self.width += box.width()

    def extend(self, other, gap):
        shift = self.width + gap
        self.units += [(cell, x + shift, nets) for cell, x, nets in other.units]
        self.width = shift + other.width


def finger_nets(device, dummy=False, rail=None):
    if dummy:
        return {"d": rail, "g": rail, "s": rail, "b": rail}
    drain, gate, source, bulk = device.nodes
    return {"d": drain, "g": gate, "s": source, "b": bulk}


def centroid_order(count):
    order = []
    for index in range(count // 2):
        order += ["A", "B", "B", "A"] if index % 2 == 0 else ["B", "A", "A", "B"]
    if count % 2:
        order += ["A", "B"]
    return order


def pnp_slots(side):
    """slots from the centre outwards, each followed by its mirror through the centre"""
    middle = side // 2

    def key(slot):
        di, dj = slot[0] - middle, slot[1] - middle
        lead = max((di, dj), (-di, -dj))
        return (max(abs(di), abs(dj)), abs(di) == abs(dj), math.atan2(lead[1], lead[0]), (di, dj) != lead)
    return sorted(((i, j) for i in range(side) for j in range(side)), key=key)


def pnp_groups(pnps, vss):
    """one common-centroid array for each subcircuit instance's PNPs"""
    groups = {}
    for device in pnps:
        groups.setdefault(device.name.rpartition("_")[0], []).append(device)
    arrays = []
    for members in groups.values():
        emitters = [device.nodes[2] for device in members]
        named = [device for device in members if device.name in PNP_CENTRES]
        lone = [device for device in members if device.nodes[2] != vss and emitters.count(device.nodes[2]) == 1]
        centre = (named + lone + [None])[0]
        side = 3
        while side * side < len(members):
            side += 2
        side += 2
        order = ([centre] if centre else []) + [device for device in members if device is not centre]
        arrays.append((side, dict(zip(pnp_slots(side), order))))
    return arrays


def main():
    subcircuits = read_subcircuits(SCHEMATICS)
    devices = flatten(subcircuits, TOP)
    ports = subcircuits[TOP]["ports"]
    top_nets = set(ports)
    for _, nodes, model, _ in subcircuits[TOP]["devices"]:
        top_nets.update(nodes)
    by_name = {device.name: device for device in devices}
    print(f"gb_core.py: {len(devices)} devices read from the schematic")

    cells = generator_cells(devices)
    draw_cells(cells)
    print(f"gb_core.py: {len(cells)} device cells drawn by Magic")

    # each bent body at the schematic's length as Magic extracts it
    for device in devices:
        if device.kind == "res" and device.legs > 1:
            length = extracted_length(device.unit)
            if abs(length - device.params["l"]) > 1e-3 * device.params["l"]:
                sys.exit(f"gb_core.py: {device.name} extracts at l {length:g}, not {device.params['l']:g}")
            print(f"gb_core.py: {device.name} bent in {device.legs} legs, l {length:g} as extracted")

    drawing = Drawing()
    layout = drawing.layout
    for cell in cells:
        layout.read(str(DEVICE_DIR / f"{cell}.gds"))
    layout.read(str(PDK / "libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"))
    keep = set(cells) | {PNP_CELL, TOP}
    for cell in list(layout.each_cell()):
        if cell.name not in keep and cell.is_top():
            cell.prune_cell()
    terminals = {}
    for name in keep - {TOP}:
        cell = layout.cell(name)
        kind = "pnp" if name == PNP_CELL else ("res" if name.startswith("res") else name[:4])
        terminals[name] = cell_terminals(layout, cell, kind)

    vss = ports[1]
    vdd = ports[0]
    placed = set()
    rows = []

    # PNP arrays, one for each subcircuit
    pnps = [device for device in devices if device.kind == "pnp"]
    placed.update(device.name for device in pnps)
    arrays = pnp_groups(pnps, vss)

    # resistor block: the pair folded side by side and mirrored with a dummy leg outside
    # each, then every other resistor beside it with a dummy leg outside
    resistors = [device for device in devices if device.kind == "res"]
    for device in resistors:
        if device.nodes[2] != vss:
            sys.exit(f"gb_core.py: {device.name}'s body is on {device.nodes[2]}, and the resistor ring on {vss}")
    block = ResistorBlock(terminals)
    first, second = (by_name.get(name) for name in RES_PAIR)
    if first and second and first.unit == second.unit:
        block.add(first.dummy, [vss, vss])
        block.add_resistor(first, vss)
        block.add_resistor(second, vss, mirrored=True)
        block.add(first.dummy, [vss, vss])
        placed.update(RES_PAIR)
    for device in [by_name[name] for name in RES_BESIDE if name in by_name] + \
            [device for device in resistors if device.name not in placed and device.name not in RES_BESIDE]:
        if not block.items:
            block.add(device.dummy, [vss, vss])
        block.add_resistor(device, vss)
        block.add(device.dummy, [vss, vss])
        placed.add(device.name)
    if block.items:
        block.plan()

    # arrays in columns left of the resistors; an array under another gets a channel of its own above it
    def array_height(array):
        side = array[0]
        return (PNP_RING_IN + PNP_RING_W + 0.5) + (side - 1) * PNP_PITCH + 6.7 + PNP_RING_IN + PNP_RING_W

    def array_nets(array):
        return {vss} | {device.nodes[2] for device in array[1].values() if any(n != vss for n in device.nodes)}

    def channel_height(array):
        return 1.0 + len(array_nets(array)) * TRACK_PITCH + ROW_GAP

    def place_arrays(limit):
        xs, drops = [], []
        total = column_width = depth = 0.0
        for array in arrays:
            width = (array[0] - 1) * PNP_PITCH + 6.7 + 2 * (PNP_RING_IN + PNP_RING_W) + PNP_GROUP_GAP
            drop = depth + channel_height(array) if depth else 0.0
            if depth and drop + array_height(array) > limit + 1e-6:
                total += column_width
                column_width = drop = 0.0
            xs.append(total)
            drops.append(drop)
            column_width = max(column_width, width)
            depth = drop + array_height(array)
        height = max([block.height if block.items else 0.0] +
                     [drop + array_height(array) for array, drop in zip(arrays, drops)])
        return xs, drops, total + column_width, height

    # Of the arrays side by side and the arrays all in one column, the smaller row is taken.
    block_width = block.width if block.items else 0.0
    side_by_side = max([block.height if block.items else 0.0] + [array_height(array) for array in arrays])
    stacked = sum(array_height(array) + channel_height(array) for array in arrays[1:]) + \
        (array_height(arrays[0]) if arrays else 0.0)
    array_x, array_drop, array_width, column_limit = min(
        (place_arrays(limit) for limit in (side_by_side, stacked)), key=lambda plan: (plan[2] + block_width) * plan[3])
    res_row = Row("resistors", array_width + block_width)

    # matched MOS rows
    def pair_row(name, pair, rail, gap):
        first, second = (by_name.get(item) for item in pair)
        if not (first and second and first.unit == second.unit and first.count == second.count):
            return None
        row = Row(name)
        row.add(first.unit, finger_nets(first, True, rail), terminals, gap)
        for tag in centroid_order(first.count):
            device = first if tag == "A" else second
            row.add(device.unit, finger_nets(device), terminals, gap)
        row.add(first.unit, finger_nets(first, True, rail), terminals, gap)
        placed.update(pair)
        return row

    row_limit = max(ROW_WIDTH_MAX, res_row.width)
    for pairs, rail, gap, name in ((NMOS_PAIRS, vss, NMOS_GAP, "nmos"), (PMOS_PAIRS, vdd, PMOS_GAP, "pmos")):
        matched = [row for row in (pair_row(name, pair, rail, gap) for pair in pairs) if row]
        for row in matched:
            if rows and rows[-1].name == name and rows[-1].width + 2.0 + row.width <= row_limit:
                rows[-1].extend(row, 2.0)
            else:
                rows.append(row)

    # every other device, in schematic order, filling up the pair row of its kind, then rows of its own
    for kind, gap, pair_name in (("nfet", NMOS_GAP, "nmos"), ("pfet", PMOS_GAP, "pmos")):
        row = next((row for row in reversed(rows) if row.name == pair_name), None) or Row(f"{kind} misc")
        for device in devices:
            if device.kind != kind or device.name in placed:
                continue
            for _ in range(device.count):
                if row.units and row.width + gap + terminals[device.unit]["box"].width() > row_limit:
                    if row not in rows:
                        rows.append(row)
                    row = Row(f"{kind} misc")
                row.add(device.unit, finger_nets(device), terminals, gap)
            placed.add(device.name)
        if row.units and row not in rows:
            rows.append(row)

    all_rows = ([res_row] if block.items else []) + rows

    # nets in each channel, known before placement
    channel_nets = [{net for _, _, nets in row.units for net in nets.values()} for row in all_rows]
    if block.items:
        channel_nets[0] |= {vss} | {term[0] for term in block.terms}
    if arrays:
        upper_array_nets = set().union(*(array_nets(a) for a, drop in zip(arrays, array_drop) if not drop))
        if block.items:
            channel_nets[0] |= upper_array_nets
        else:
            channel_nets.insert(0, upper_array_nets)
        channel_nets += [array_nets(a) for a, drop in zip(arrays, array_drop) if drop]
    counts = {}
    for nets in channel_nets:
        for net in nets:
            counts[net] = counts.get(net, 0) + 1
    spined = [net for net, count in counts.items() if count > 1]

    # each spine near the middle of its net's terminals, kept apart from the others
    spread = {net: [] for net in spined}
    for row in all_rows:
        for cell, x, nets in row.units:
            for key, net in nets.items():
                if net in spread and terminals[cell].get(key):
                    spread[net].append(x + terminals[cell][key][0])
    for net, x, _, strap in getattr(block, "terms", []):
        if net in spread:
            spread[net].append(array_width + strap)
    for (side, grid), x in zip(arrays, array_x):
        middle = x + (PNP_RING_IN + PNP_RING_W + 0.5) + (side // 2) * PNP_PITCH + 3.35
        for net in ({vss} | {d.nodes[2] for d in grid.values()}) & set(spread):
            spread[net].append(middle)
    wanted = sorted((sorted(xs)[len(xs) // 2], net) for net, xs in spread.items())
    spine_x = {}
    last = -SPINE_PITCH
    for x, net in wanted:
        last = max(round(x, 1), last + SPINE_PITCH)
        spine_x[net] = last
    labelled = set()
    spine_points = {}

    def route_channel(base, terms):
        """tracks above base, one per net, packed left to right; returns the channel's top"""
        nets = {}
        for net, px, py in terms:
            nets.setdefault(net, []).append((px, py))
        spans = []
        for net, points in nets.items():
            xs = [px for px, _ in points]
            if net in spine_x:
                xs.append(spine_x[net])
            left, right = min(xs) - 0.5, max(xs) + 0.5
            if right - left < 3.0:
                right = left + 3.0
            spans.append((left, right, net))
        lanes = []
        assignment = {}
        for left, right, net in sorted(spans):
            for lane, end in enumerate(lanes):
                if left > end + 0.6:
                    lanes[lane] = right
                    assignment[net] = lane
                    break
            else:
                lanes.append(right)
                assignment[net] = len(lanes) - 1
        track_base = base + 1.0
        for left, right, net in spans:
            ty = drawing.snap(track_base + assignment[net] * TRACK_PITCH)
            drawing.box(MET3, left, ty - TRACK_W / 2, right, ty + TRACK_W / 2)
            for px, py in nets[net]:
                drawing.box(MET2, px - STRAP_W / 2, py, px + STRAP_W / 2, ty)
            # Join landing pads of one net that stand closer than the spacing rule, as on a
            # device with neighbouring terminals on one net (a clamp or a tied-off device).
            # A pad closer than the via spacing to the last via gets no via of its own.
            xs = sorted({px for px, _ in nets[net]})
            last_via = None
            for left_x, right_x in zip([None] + xs, xs):
                if left_x is not None and right_x - left_x < VIA2_PAD_W + MET2_SPACE:
                    drawing.box(MET2, left_x, ty - VIA2_PAD_H / 2, right_x, ty + VIA2_PAD_H / 2)
                if last_via is None or right_x - last_via >= VIA2_W + VIA2_SPACE:
                    drawing.via2(right_x, ty)
                    last_via = right_x
            if net in spine_x:
                drawing.via3(spine_x[net], ty)
                spine_points.setdefault(net, []).append(ty)
            if net in top_nets and net not in labelled:
                drawing.label(MET3_LABEL, net, left + 0.25, ty)
                labelled.add(net)
        return track_base + len(lanes) * TRACK_PITCH

    # PNP array with its tap ring, lower left corner at base
    def draw_array(array, base_x, base_y):
        origin = PNP_RING_IN + PNP_RING_W + 0.5
        side, grid = array
        ring_in, ring_w = PNP_RING_IN, PNP_RING_W
        span = (side - 1) * PNP_PITCH + 6.7
        terms = []
        pnp_cell = layout.cell(PNP_CELL)
        ex, ey = terminals[PNP_CELL]["e"]
        for i in range(side):
            for j in range(side):
                device = grid.get((i, j))
                x0, y0 = base_x + origin + i * PNP_PITCH, base_y + origin + j * PNP_PITCH
                drawing.top.insert(db.DCellInstArray(pnp_cell.cell_index(), db.DTrans(db.DVector(x0, y0))))
                # base to collector on li; a dummy's emitter to its base
                drawing.box(LI, x0 + 0.5, y0 + 3.0, x0 + 1.1, y0 + 3.7)
                if device is None or all(node == vss for node in device.nodes):
                    drawing.box(LI, x0 + 1.2, y0 + 3.0, x0 + 1.7, y0 + 3.7)
                else:
                    strap_x = drawing.snap(x0 + ex + (j - side // 2) * PNP_STRAP_STEP)
                    drawing.via1(strap_x, y0 + ey)
                    terms.append((device.nodes[2], strap_x, drawing.snap(y0 + ey)))
                # collector rings joined to their neighbours and the tap ring
                drawing.box(LI, x0 + 6.4, y0 + 3.0, x0 + PNP_PITCH + 0.3, y0 + 3.7)
                drawing.box(LI, x0 + 3.0, y0 + 6.4, x0 + 3.7, y0 + PNP_PITCH + 0.3)
                if i == 0:
                    drawing.box(LI, x0 - ring_in, y0 + 3.0, x0 + 0.3, y0 + 3.7)
                if j == 0:
                    drawing.box(LI, x0 + 3.0, y0 - ring_in, x0 + 3.7, y0 + 0.3)
        # implant across the gaps between units
        for k in range(side - 1):
            gap = origin + k * PNP_PITCH + 6.7
            drawing.box(PSDM, base_x + gap, base_y + origin, base_x + gap + PNP_PITCH - 6.7, base_y + origin + span)
            drawing.box(PSDM, base_x + origin, base_y + gap, base_x + origin + span, base_y + gap + PNP_PITCH - 6.7)
        # substrate tap ring
        lo, hi = origin - ring_in - ring_w, origin + span + ring_in
        xl, xh, yl, yh = base_x + lo, base_x + hi, base_y + lo, base_y + hi
        drawing.tap_ring(xl, yl, xh, yh, ring_w)
        mid = ring_w / 2
        drawing.via1(xl + 1.2, yh + mid)
        terms.append((vss, drawing.snap(xl + 1.2), drawing.snap(yh + mid)))
        return terms, yh + ring_w


    # place the rows bottom up, each with its channel above; the arrays lead the resistor row
    def draw_arrays(top_y):
        terms, top = [], top_y
        for array, x, drop in zip(arrays, array_x, array_drop):
            array_terms, array_top = draw_array(array, x, top_y - drop - array_height(array))
            if drop:
                if route_channel(array_top, array_terms) + ROW_GAP > top_y - drop + channel_height(array) + 1e-6:
                    sys.exit("gb_core.py: the channel between two arrays overflows")
            else:
                terms += array_terms
                top = max(top, array_top)
        return terms, top

    # The arrays and the resistors hang from the top of their row, so that their
    # terminals, the start-up's threshold emitters among them, meet the channel
    # with short straps rather than ones as long as R_VBE.
    y = 0.0
    if arrays and not block.items:
        terms, top = draw_arrays(max(array_height(array) for array in arrays))
        y = route_channel(top, terms) + ROW_GAP
    for row in all_rows:
        bottom = y + ROW_GAP
        terms = []
        if row is res_row:
            height = column_limit
            top = bottom + height
            terms += block.draw(drawing, array_width, top - block.height, vss)
            if arrays:
                array_terms, array_top = draw_arrays(top)
                terms += array_terms
                top = max(top, array_top)
        else:
            height = max(layout.cell(cell).dbbox().height() for cell, _, _ in row.units)
            top = bottom + height
        for cell, x, nets in row.units:
            box = terminals[cell]["box"]
            x0, y0 = x, bottom - box.bottom
            drawing.top.insert(db.DCellInstArray(layout.cell(cell).cell_index(), db.DTrans(db.DVector(x0, y0))))
            for key, net in nets.items():
                point = terminals[cell][key]
                if point is None:
                    continue
                px, py = drawing.snap(x0 + point[0]), drawing.snap(y0 + point[1])
                if key == "b":
                    drawing.contact(px, py)
                else:
                    drawing.via1(px, py)
                terms.append((net, px, py))
        y = route_channel(top, terms) + ROW_GAP

    # spines join each net's tracks
    for net, points in spine_points.items():
        x = spine_x[net]
        drawing.box(MET4, x - SPINE_W / 2, min(points) - 0.3, x + SPINE_W / 2, max(points) + 0.3)

    missing = sorted(top_nets - labelled)
    if missing:
        sys.exit(f"gb_core.py: nets of gb_core without a label: {missing}")
    OUT.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(OUT))
    box = drawing.top.dbbox()
    print(f"gb_core.py: wrote {OUT.relative_to(ROOT)}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
