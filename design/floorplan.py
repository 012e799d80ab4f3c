#!/usr/bin/env python3
"""selaaf floorplan and top-level wire loads."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGIC_EXTRACT = PDK_ROOT / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"
MAGIC_DRC = PDK_ROOT / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-drc.tech"
SAH_GDS = ROOT / "build/layout/sah.gds"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# routing: horizontal on Metal3, vertical on Metal2, minimum width, 2 um pitch
PITCH_UM = 2.0

# utilisation: device outlines over block area
# Transistors take the drawn sah's figure (measured below); rppd and cap_cmim abut in arrays.
UTIL_ARRAY = 0.85

# block placement
EDGE_UM = 10.0          # pin and ring band on every side
CHANNEL_UM = 10.0       # between neighbouring blocks
CHANNEL_LOOP_UM = 20.0  # int2 to sah: u2p, ytp, vcm, ibn_sh
CHANNEL_LOW_UM = 25.0   # under the core row: the n side of the loop, CMFB, enables, OUTP
SEQ_AREA_UM2 = 2500.0   # sequencer and its two drivers: about 30 flip-flops of sg13g2 cells
SEQ_WIDTH_UM = 48.0
DETECTOR_FIRST = "XMPS"  # bias's AVDD-good detector, first and last device
DETECTOR_LAST = "XMB4"

PHASE_NETS = ["trkA", "trkAb", "trkA_e", "trkA_eb", "hldA", "hldAb", "hldA_l", "hldA_lb",
              "trkB", "trkBb", "trkB_e", "trkB_eb", "hldB", "hldBb", "hldB_l", "hldB_lb"]
CMFB_NETS = ["p1", "p1b", "p2", "p2b"]


# ---------------------------------------------------------------- kit

def magic_cap(tech, section, layer):
    """Area (aF/um^2), perimeter fringe (aF/um) and sidewall (aF, offset um) of a metal."""
    text = tech.read_text()
    block = text.split(f"# {section}\n", 1)[1].split("\n#", 1)[0]
    side = re.search(rf"defaultsidewall\s+all{layer}\s+\S+\s+([\d.]+)\s+([-\d.]+)", block)
    area = re.search(rf"defaultareacap\s+all{layer}\s+\S+\s+([\d.]+)", block)
    perim = re.search(rf"defaultperimeter\s+all{layer}\s+\S+\s+([\d.]+)", block)
    return float(area[1]), float(perim[1]), float(side[1]), float(side[2])


def min_width_um(layer):
    rule = re.search(rf"^\s*width all{layer},\S*\s+(\d+)", MAGIC_DRC.read_text(), re.M)
    return int(rule[1]) / 1000.0


def magic_overlap(tech, upper, lower):
    """Overlap (aF/um^2) and side overlap (aF/um) of one metal onto the one below."""
    block = tech.read_text().split(f"# metal{upper[1]}->metal{lower[1]}\n", 1)[1].split("\n#", 1)[0]
    area = re.search(rf"defaultoverlap\s+all{upper}\s+\S+\s+all{lower}\s+\S+\s+([\d.]+)", block)
    side = re.search(rf"defaultsideoverlap\s+all{upper}\s+\S+\s+all{lower}\s+\S+\s+([\d.]+)",
                     block)
    return float(area[1]), float(side[1])


def wire_cap_af_per_um(layer, below):
    """Area plus two fringes, to substrate and (over a drawn block) onto the metal below taken
    as a plane, plus a neighbour on each side at PITCH_UM."""
    area, fringe, side, offset = magic_cap(MAGIC_EXTRACT, f"metal{layer[1]}", layer)
    area_over, fringe_over = magic_overlap(MAGIC_EXTRACT, layer, below)
    width = min_width_um(layer)
    neighbours = 2 * side / (PITCH_UM - width + offset)
    ground = width * area + 2 * fringe
    plane = width * area_over + 2 * fringe_over
    return {"layer": f"Metal{layer[1]}", "below": f"Metal{below[1]}", "width_um": width,
            "area": area, "fringe": fringe, "side": side, "offset": offset,
            "area_over": area_over, "fringe_over": fringe_over, "ground_af": ground,
            "plane_af": plane, "neighbour_af": neighbours, "total_af": ground + neighbours,
            "over_af": plane + neighbours}


# ---------------------------------------------------------------- cells and their devices

def read_subckts(folder):
    cells = {}
    for path in sorted(folder.glob("*.spice")):
        lines = []
        for raw in path.read_text().splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        name = None
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                cells[name] = []
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0] in "Xx":
                params = dict(w.split("=", 1) for w in words if "=" in w)
                model = [w for w in words if "=" not in w][-1]
                cells[name].append((model, {k: float(v.rstrip("up")) for k, v in params.items()
                                            if k in ("w", "l", "ng", "m", "a", "p")}, words[0]))
    return cells


def outline_um2(model, p):
    """Device outline as the kit's generators draw it (fitted to the drawn sah's cells)."""
    if model == "pnpMPA":
        # emitter a = w*l, p = 2*(w + l); base, collector and substrate rings around it
        w = 0.25 * (p["p"] + ((p["p"] ** 2) - 16 * p["a"]) ** 0.5)
        l = p["a"] / w
        return (2 * w + 3.7) * (l + 4.3)
    w, l = p["w"], p["l"]
    if model == "rppd":
        return (w + 1.48) * (l + 2.34)
    if model == "cap_cmim":
        return (w + 1.2) * (l + 1.2)
    fingers = int(p.get("ng", 1))
    copies = int(p.get("m", 1))
    across = fingers * l + 0.38 * (fingers - 1)
    if "nmos" in model:
        return copies * (across + 2.24) * (w / fingers + 2.08)
    return copies * (across + 2.94) * (w / fingers + 2.78)


def device_area_um2(model, p):
    """Device area as the review counts it: MOS w*l, cap_cmim w*l, rppd w*l plus its heads."""
    if model == "rppd":
        return p["w"] * (p["l"] + 2.34)
    return p["w"] * p["l"] * int(p.get("m", 1))


def tally(cells, cell, out=None):
    """Device and outline areas of a cell: transistors apart from the passives."""
    out = out if out is not None else {"device": {"mos": 0.0, "rppd": 0.0, "cap_cmim": 0.0},
                                       "outline_mos": 0.0, "outline_passive": 0.0}
    for model, p, _ in cells[cell]:
        if model in cells:
            tally(cells, model, out)
            continue
        if model == "pnpMPA":
            out["outline_passive"] += outline_um2(model, p)
            continue
        if model not in ("rppd", "cap_cmim") and not model.startswith("sg13_hv"):
            continue
        kind = "mos" if model.startswith("sg13_hv") else model
        out["device"][kind] += device_area_um2(model, p)
        out["outline_mos" if kind == "mos" else "outline_passive"] += outline_um2(model, p)
    return out


# ---------------------------------------------------------------- the drawn sah

SAH_PROBE = r"""
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
top = ly.top_cells()[0]
b = top.dbbox()
print("bbox", b.left, b.bottom, b.right, b.top)
area = 0.0
for inst in top.each_inst():
    cb = ly.cell(inst.cell_index).dbbox()
    area += cb.width() * cb.height() * inst.size()
print("outlines", area)
m4 = db.Region(top.begin_shapes_rec(ly.find_layer(50, 0))).merged()
it = top.begin_shapes_rec(ly.find_layer(50, 25))
while not it.at_end():
    if it.shape().is_text():
        t = it.shape().text.transformed(it.trans())
        p = db.Point(t.x, t.y)
        box = [q.bbox() for q in m4.each() if q.bbox().contains(p)]
        s = box[0].to_dtype(ly.dbu) if box else db.DBox(t.x*ly.dbu, t.y*ly.dbu, t.x*ly.dbu, t.y*ly.dbu)
        print("port", t.string, s.center().x, s.bottom, s.top)
    it.next()
"""


def probe_sah():
    if not SAH_GDS.exists():
        sys.exit(f"floorplan: {SAH_GDS} is missing: run `make layout` first")
    try:
        import klayout.db  # noqa: F401
        runner = [sys.executable]
    except ImportError:
        runner = [PYTHON_EXE]
    text = subprocess.run(runner + ["-c", SAH_PROBE, str(SAH_GDS)], check=True,
                          capture_output=True, text=True).stdout
    sah = {"ports": {}}
    for line in text.splitlines():
        words = line.split()
        if words[0] == "bbox":
            sah["bbox"] = tuple(float(v) for v in words[1:])
        elif words[0] == "outlines":
            sah["outlines"] = float(words[1])
        elif words[0] == "port":
            sah["ports"][words[1]] = tuple(float(v) for v in words[2:])
    return sah


# ---------------------------------------------------------------- floorplan

class Block:
    def __init__(self, name, x, y, w, h):
        self.name, self.x, self.y, self.w, self.h = name, x, y, w, h
        self.pins = {}

    def pin(self, net, x, y, y2=None):
        self.pins[net] = (self.x + x, self.y + y, self.y + (y if y2 is None else y2))


def split_bias(cells):
    """The bias cell as two blocks: its core (mirrors, start-up, vcm and the 5 pF) and the
    AVDD-good detector (rppd legs, pnpMPA array, comparator, down-shift)."""
    names = [d[2] for d in cells["bias"]]
    first, last = names.index(DETECTOR_FIRST), names.index(DETECTOR_LAST)
    cells["bias_det"] = cells["bias"][first:last + 1]
    cells["bias_core"] = cells["bias"][:first] + cells["bias"][last + 1:]


def build(cells, sah):
    """Outlines, pins and the macro's size."""
    left, bottom, right, top = sah["bbox"]
    sah_w, sah_h = right - left, top - bottom
    util_group = sah["outlines"] / (sah_w * sah_h)

    # areas of the estimated blocks
    def estimate(cell):
        t = tally(cells, cell)
        return t, t["outline_mos"] / util_group + t["outline_passive"] / UTIL_ARRAY

    split_bias(cells)
    areas = {name: estimate(name) for name in ("int1", "int2", "clkgen", "bias_core",
                                               "bias_det")}

    def sah_y(y_local):
        return y_local - bottom

    # core row: int1 | int2 | sah, all at the sah's height, over the channel of the low routes
    y_core = EDGE_UM + CHANNEL_LOW_UM
    w1 = areas["int1"][1] / sah_h
    w2 = areas["int2"][1] / sah_h
    x_int2 = EDGE_UM + w1 + CHANNEL_UM
    x_sah = x_int2 + w2 + CHANNEL_LOOP_UM
    x_col = x_sah + sah_w + CHANNEL_UM

    # column beside sah: clkgen facing the switch rows, seq on top of it, the bias core
    # down to the low channel; clkgen spans every phase port it drives
    driven = PHASE_NETS + CMFB_NETS + ["en_hv"]
    clk_lo = sah_y(min(sah["ports"][n][1] for n in driven)) - 6.0
    clk_hi = sah_y(max(sah["ports"][n][2] for n in driven)) + 6.0
    seq_h = SEQ_AREA_UM2 / SEQ_WIDTH_UM
    core_h = clk_lo - CHANNEL_UM
    col_w = max(areas["bias_core"][1] / core_h, SEQ_WIDTH_UM,
                areas["clkgen"][1] / (sah_h - clk_lo - CHANNEL_UM - seq_h))
    clk_h = max(areas["clkgen"][1] / col_w, clk_hi - clk_lo)
    core_w = areas["bias_core"][1] / core_h

    # detector: the macro's right column, at the core row's height
    x_det = x_col + col_w + CHANNEL_UM
    det_w = areas["bias_det"][1] / sah_h
    width = x_det + det_w + EDGE_UM
    height = y_core + sah_h + 2 * CHANNEL_UM

    blocks = {}
    b1 = blocks["int1"] = Block("int1", EDGE_UM, y_core, w1, sah_h)
    b2 = blocks["int2"] = Block("int2", x_int2, y_core, w2, sah_h)
    bs = blocks["sah"] = Block("sah", x_sah, y_core, sah_w, sah_h)
    bc = blocks["clkgen"] = Block("clkgen", x_col, y_core + clk_lo, col_w, clk_h)
    bq = blocks["seq"] = Block("seq", x_col, bc.y + bc.h + CHANNEL_UM, SEQ_WIDTH_UM, seq_h)
    b = blocks["bias_core"] = Block("bias_core", x_col, y_core, core_w, core_h)
    bd = blocks["bias_det"] = Block("bias_det", x_det, y_core, det_w, sah_h)

    # sah: the drawn ports (M4 spines or track labels)
    for net, (x, y1, y2) in sah["ports"].items():
        if net in ("AVDD", "VSS"):
            continue
        bs.pin(net, x - left, sah_y(y1), sah_y(y2))

    # integrators: resistor heads and the OTA at the bottom, next to the low channel
    for blk, inp, inn in ((b1, "xp", "xn"), (b2, "u1p", "u1n")):
        blk.pin(inp, 0.0, 12.0)
        blk.pin(inn, 0.0, 16.0)
        blk.pin("yp", 0.45 * blk.w, 0.0)
        blk.pin("yn", 0.50 * blk.w, 0.0)
        blk.pin("up", blk.w, 12.0)
        blk.pin("un", blk.w, 16.0)
        blk.pin("ota", 0.80 * blk.w, 0.0)
    # int2's outputs leave on its right edge at sah's u2 ports, which sit side by side
    b2.pin("up", b2.w, bs.pins["inp"][1] - b2.y)
    b2.pin("un", b2.w, bs.pins["inn"][1] - b2.y + PITCH_UM)

    # clkgen: its driver column on the left edge, each net at its sah port's height
    for net in driven:
        y = 0.5 * (bs.pins[net][1] + bs.pins[net][2])
        bc.pin(net, 0.0, y - bc.y)
    bc.pin("rst_hv", 0.0, 2.0)
    bc.pin("rst_hvb", 0.0, 4.0)
    bc.pin("clk", 0.7 * bc.w, bc.h)
    bc.pin("en", 0.7 * bc.w + 4.0, bc.h)
    bc.pin("int_rst", 0.5 * SEQ_WIDTH_UM, bc.h)

    bq.pin("int_rst", 0.5 * bq.w, 0.0)
    bq.pin("bias_ok", bq.w, 0.5 * bq.h)
    bq.pin("ready", 0.5 * bq.w, bq.h)

    # bias core: outputs on its left edge, over the low channel; the detector abuts it
    b.pin("vcm", 0.0, 20.0)
    b.pin("ibn_i1", 0.0, 4.0)
    b.pin("ibn_i2", 0.0, 8.0)
    b.pin("ibn_sh", 0.0, 12.0)
    b.pin("en_hv", 0.0, b.h - 4.0)
    bd.pin("bias_ok", 0.0, bq.y + 0.5 * bq.h - bd.y)

    # macro pins: inputs left, outputs right (to the ADC), digital on top (the core side)
    low = EDGE_UM + 0.5 * CHANNEL_LOW_UM
    pins = {
        "INP": (0.0, b1.pins["xp"][1]), "INN": (0.0, b1.pins["xn"][1]),
        "OUTP": (width, low + 2.0), "OUTN": (width, low - 2.0),
        "CLK": (bc.pins["clk"][0], height), "EN": (bc.pins["en"][0], height),
        "READY": (bq.pins["ready"][0], height), "DVDD": (bc.pins["clk"][0] + 12.0, height),
        "AVDD": (0.3 * width, 0.0), "VSS": (0.5 * width, 0.0),
    }
    return blocks, pins, areas, util_group, (width, height)


# ---------------------------------------------------------------- routes

def routes(blocks, pins):
    """Each net's pins, plus channel corners that keep its tree out of the blocks."""
    b1, b2, bs, bc, b, bd, bq = (blocks[n] for n in ("int1", "int2", "sah", "clkgen",
                                                     "bias_core", "bias_det", "seq"))
    low = EDGE_UM + 0.5 * CHANNEL_LOW_UM             # channel under the core row
    right_x = bs.x + bs.w + 0.5 * CHANNEL_UM         # channel sah | clkgen and bias core

    def p(blk, net):
        return blk.pins[net]

    def pt(x, y):
        return (x, y, y)

    nets = {}
    for net in PHASE_NETS:
        nets[net] = ("phase", [p(bc, net), p(bs, net)])

    # CMFB phases and the enables: from the driver column into sah, down the sah | clkgen
    # channel, under the core row to the OTAs
    otas = [pt(b2.pins["ota"][0], low), p(b2, "ota"), pt(b1.pins["ota"][0], low), p(b1, "ota")]
    for net in CMFB_NETS:
        nets[net] = ("cmfb", [p(bc, net), p(bs, net), pt(right_x, low)] + otas)
    nets["en_hv"] = ("enable", [p(bc, "en_hv"), p(bs, "en_hv"), p(b, "en_hv"),
                                pt(right_x, low)] + otas)
    for net in ("rst_hv", "rst_hvb"):
        nets[net] = ("enable", [p(bc, net), pt(right_x, low)] + otas)

    # the loop
    nets["u1p"] = ("loop", [p(b1, "up"), p(b2, "u1p")])
    nets["u1n"] = ("loop", [p(b1, "un"), p(b2, "u1n")])
    nets["u2p"] = ("loop", [p(b2, "up"), p(bs, "inp")])
    nets["u2n"] = ("loop", [p(b2, "un"), p(bs, "inn")])
    nets["ytp"] = ("loop", [p(bs, "ytp"), pt(bs.pins["ytp"][0], low), p(b2, "yp"), p(b1, "yp")])
    nets["ytn"] = ("loop", [p(bs, "ytn"), pt(bs.pins["ytn"][0], low), p(b2, "yn"), p(b1, "yn")])

    # bias: from the core's left edge into sah and along the low channel
    nets["vcm"] = ("bias", [p(b, "vcm"), p(bs, "vcm"), pt(right_x, low)] + otas)
    nets["ibn_i1"] = ("bias", [p(b, "ibn_i1"), pt(right_x, low), pt(b1.pins["ota"][0], low),
                               p(b1, "ota")])
    nets["ibn_i2"] = ("bias", [p(b, "ibn_i2"), pt(right_x, low), pt(b2.pins["ota"][0], low),
                               p(b2, "ota")])
    nets["ibn_sh"] = ("bias", [p(b, "ibn_sh"), p(bs, "ibn")])

    # pins and the sequencer
    nets["INP"] = ("pin", [pt(*pins["INP"]), p(b1, "xp")])
    nets["INN"] = ("pin", [pt(*pins["INN"]), p(b1, "xn")])
    for net, port in (("OUTP", "outp"), ("OUTN", "outn")):
        nets[net] = ("pin", [p(bs, port), pt(bs.pins[port][0], pins[net][1]),
                             pt(*pins[net])])
    nets["int_rst"] = ("digital", [p(bq, "int_rst"), p(bc, "int_rst")])
    nets["bias_ok"] = ("digital", [p(bd, "bias_ok"), p(bq, "bias_ok")])
    return nets


def gap(a, b):
    """Manhattan distance between two pins, each a point or a vertical segment."""
    dx = abs(a[0] - b[0])
    lo, hi = max(a[1], b[1]), min(a[2], b[2])
    dy = max(0.0, lo - hi)
    return dx, dy


def tree(points):
    """Rectilinear minimum spanning tree over the pins: edges and their x and y lengths."""
    inside, edges = [0], []
    while len(inside) < len(points):
        best = None
        for i in inside:
            for j in range(len(points)):
                if j in inside:
                    continue
                dx, dy = gap(points[i], points[j])
                if best is None or dx + dy < best[0]:
                    best = (dx + dy, i, j, dx, dy)
        _, i, j, dx, dy = best
        inside.append(j)
        edges.append((i, j, dx, dy))
    return edges


def clamp(y, pin):
    return min(max(y, pin[1]), pin[2])


def inside_um(segment, box):
    """Length of an axis-parallel segment over a block's outline."""
    (x1, y1, x2, y2), (bx, by, bw, bh) = segment, box
    if y1 == y2:
        if not by < y1 < by + bh:
            return 0.0
        lo, hi = sorted((x1, x2))
        return max(0.0, min(hi, bx + bw) - max(lo, bx))
    if not bx < x1 < bx + bw:
        return 0.0
    lo, hi = sorted((y1, y2))
    return max(0.0, min(hi, by + bh) - max(lo, by))


def wire(points, over, c):
    """A net's tree: each edge as the L of the lower capacitance; lengths split by layer and
    by whether they run over the drawn block."""
    segments, split = [], {"h": 0.0, "v": 0.0, "h_over": 0.0, "v_over": 0.0}
    for i, j, _, _ in tree(points):
        a, b = points[i], points[j]
        ya = clamp(0.5 * (b[1] + b[2]), a)
        yb = clamp(ya, b)
        best = None
        for legs in (((a[0], ya, b[0], ya), (b[0], ya, b[0], yb)),
                     ((a[0], ya, a[0], yb), (a[0], yb, b[0], yb))):
            part = {"h": 0.0, "v": 0.0, "h_over": 0.0, "v_over": 0.0}
            for seg in legs:
                axis = "h" if seg[1] == seg[3] else "v"
                length = abs(seg[2] - seg[0]) + abs(seg[3] - seg[1])
                o = inside_um(seg, over)
                part[axis] += length - o
                part[axis + "_over"] += o
            cap = sum(part[k] * c[k] for k in part)
            if best is None or cap < best[0]:
                best = (cap, legs, part)
        segments.extend(best[1])
        for k in split:
            split[k] += best[2][k]
    return segments, split


def old_loads(text):
    loads = {}
    for line in text.splitlines():
        m = re.match(r"Cw_(\S+)\s+(\S+)\s+VSS\s+([\d.]+)f", line)
        if m:
            loads[m[2]] = float(m[3])
    return loads


# ---------------------------------------------------------------- outputs

SELAAF_NET = {"bias_ok": "seq_bias_ok"}


def table(nets, c, over, old):
    rows = []
    for net, (kind, points) in nets.items():
        _, split = wire(points, over, c)
        c_ff = sum(split[k] * c[k] for k in split) / 1000.0
        rows.append((net, kind, len(points), split, c_ff, old.get(SELAAF_NET.get(net, net))))
    return rows


def plot(path, blocks, pins, nets, size, c, over):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    width, height = size
    fig, ax = plt.subplots(figsize=(6.4, 6.4 * height / width), dpi=110)
    ax.add_patch(Rectangle((0, 0), width, height, fill=False, lw=1.2, ec="black"))
    colours = {"int1": "#cfe2f3", "int2": "#d9ead3", "sah": "#f4cccc", "clkgen": "#fff2cc",
               "bias_core": "#ead1dc", "bias_det": "#d5a6bd", "seq": "#e0e0e0"}
    for blk in blocks.values():
        ax.add_patch(Rectangle((blk.x, blk.y), blk.w, blk.h, fc=colours[blk.name], ec="grey"))
        ax.text(blk.x + blk.w / 2, blk.y + blk.h / 2, f"{blk.name}\n{blk.w:.0f} x {blk.h:.0f}",
                ha="center", va="center", fontsize=7)
    styles = {"phase": ("#cc0000", 0.9), "cmfb": ("#e69138", 0.6), "enable": ("#e69138", 0.4),
              "loop": ("#1155cc", 0.9), "bias": ("#674ea7", 0.6), "pin": ("#333333", 0.5),
              "digital": ("#999999", 0.5)}
    for net, (kind, points) in nets.items():
        colour, lw = styles[kind]
        for x1, y1, x2, y2 in wire(points, over, c)[0]:
            ax.plot([x1, x2], [y1, y2], color=colour, lw=lw)
    shift = {"INP": 5, "INN": -5, "OUTP": 5, "OUTN": -5}
    for name, (x, y) in pins.items():
        ax.plot(x, y, "s", color="black", ms=3)
        if y > height - 1 or y < 1:
            ax.text(x, y + (4 if y > 1 else -4), name, fontsize=6, rotation=90, ha="center",
                    va="bottom" if y > 1 else "top")
        else:
            ax.text(x + (4 if x < 1 else -4), y + shift.get(name, 0), name, fontsize=6,
                    ha="left" if x < 1 else "right", va="center")
    ax.plot([], [], color="#cc0000", label="S/H phases")
    ax.plot([], [], color="#1155cc", label="loop (u1, u2, yt)")
    ax.plot([], [], color="#e69138", label="CMFB phases, enables")
    ax.plot([], [], color="#674ea7", label="vcm, bias currents")
    ax.legend(loc="upper left", fontsize=6, framealpha=0.9)
    ax.set_xlim(-15, width + 15)
    ax.set_ylim(-40, height + 40)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"selaaf floorplan, {width:.0f} x {height:.0f} um", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", help="write the floorplan picture here")
    parser.add_argument("--before", metavar="REV",
                        help="compare with cells/selaaf.spice at this git revision")
    args = parser.parse_args()

    print("floorplan: per-um capacitance from", MAGIC_EXTRACT.name)
    c_h = wire_cap_af_per_um("m3", "m2")
    c_v = wire_cap_af_per_um("m2", "m1")
    c = {"h": c_h["total_af"], "v": c_v["total_af"],
         "h_over": c_h["over_af"], "v_over": c_v["over_af"]}

    print("floorplan: device areas from cells/*.spice, sah measured in", SAH_GDS.name)
    cells = read_subckts(ROOT / "cells")
    sah = probe_sah()
    blocks, pins, areas, util_group, size = build(cells, sah)
    sah_box = tuple(getattr(blocks["sah"], k) for k in ("x", "y", "w", "h"))
    nets = routes(blocks, pins)
    if args.before:
        text = subprocess.run(["git", "show", f"{args.before}:cells/selaaf.spice"], cwd=ROOT,
                              check=True, capture_output=True, text=True).stdout
        label = f"at {args.before}"
    else:
        text = (ROOT / "cells/selaaf.spice").read_text()
        label = "in selaaf.spice"
    rows = table(nets, c, sah_box, old_loads(text))

    width, height = size
    print()
    print("## Wire capacitance per um")
    print()
    print("| layer | use | min width | area, fringe to substrate | onto the metal below | "
          f"sidewall, spacing s | neighbours at {PITCH_UM:g} µm pitch | total, beside blocks | "
          "total, over sah |")
    print("|---|---|---|---|---|---|---|---|---|")
    for cap, use in ((c_h, "horizontal"), (c_v, "vertical")):
        print(f"| {cap['layer']} | {use} | {cap['width_um']:.2f} µm | "
              f"{cap['area']:.3f} aF/µm², {cap['fringe']:.3f} aF/µm: {cap['ground_af']:.1f} aF/µm | "
              f"{cap['below']}: {cap['area_over']:.3f} aF/µm², {cap['fringe_over']:.3f} aF/µm: "
              f"{cap['plane_af']:.1f} aF/µm | {cap['side']:.3f} / (s {cap['offset']:+.3f} µm) aF/µm | "
              f"{cap['neighbour_af']:.1f} aF/µm | "
              f"{cap['total_af']:.1f} aF/µm | {cap['over_af']:.1f} aF/µm |")
    print()
    print("## Blocks")
    print()
    print("| block | MOS w·l | rppd w·(l + heads) | cap_cmim w·l | MOS outlines | "
          "passive outlines | size (µm) | area (µm²) |")
    print("|---|---|---|---|---|---|---|---|")
    total = 0.0
    for name, blk in blocks.items():
        area = blk.w * blk.h
        total += area
        if name in areas:
            d = areas[name][0]["device"]
            t = areas[name][0]
            print(f"| {name} | {d['mos']:.0f} | {d['rppd']:.0f} | {d['cap_cmim']:.0f} | "
                  f"{t['outline_mos']:.0f} | {t['outline_passive']:.0f} | "
                  f"{blk.w:.1f} × {blk.h:.1f} | {area:.0f} |")
        elif name == "sah":
            print(f"| sah, drawn | | | | {sah['outlines']:.0f} (all) | | "
                  f"{blk.w:.1f} × {blk.h:.1f} | {area:.0f} |")
        else:
            print(f"| {name}, estimate | | | | | | {blk.w:.1f} × {blk.h:.1f} | {area:.0f} |")
    print(f"| macro | | | | | | {width:.1f} × {height:.1f} | {width * height:.0f} |")
    print()
    print(f"MOS outlines / {util_group:.3f} (the drawn sah's outlines over its area), rppd and "
          f"cap_cmim outlines / {UTIL_ARRAY:.2f}. Blocks fill {total / (width * height):.0%} "
          "of the macro.")
    print()
    print("## Wire loads")
    print()
    print("| net | kind | pins and corners | M3 (over sah) | M2 (over sah) | length | wire load | "
          f"{label} | ratio |")
    print("|---|---|---|---|---|---|---|---|---|")
    for net, kind, npins, split, c_ff, before in rows:
        length = sum(split.values())
        b_txt = f"{before:.1f} fF" if before is not None else "none"
        r_txt = f"{c_ff / before:.2f}" if before else ""
        print(f"| {net} | {kind} | {npins} | {split['h'] + split['h_over']:.0f} µm "
              f"({split['h_over']:.0f}) | {split['v'] + split['v_over']:.0f} µm "
              f"({split['v_over']:.0f}) | {length:.0f} µm | {c_ff:.1f} fF | {b_txt} | {r_txt} |")
    print()
    print("## SPICE")
    print()
    for net, kind, npins, split, c_ff, before in rows:
        print(f"Cw_{net} {SELAAF_NET.get(net, net)} VSS {c_ff:.1f}f")

    if args.plot:
        plot(args.plot, blocks, pins, nets, size, c, sah_box)
        print(f"\nfloorplan: wrote {args.plot}")


if __name__ == "__main__":
    main()
