# ============================================================================
# ermsha_layout.py  drawn core: opamp, capacitor network, assembly
# ============================================================================
import datetime
import json
import math
import os
import re
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEV_DIR = os.path.join(ROOT, "build", "layout", "dev")
GDS_DIR = os.path.join(ROOT, "build", "gds")
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

LAYER = {"Activ": 1, "GatPoly": 5, "Cont": 6, "M1": 8, "M2": 10, "NWell": 31, "V1": 19,
         "M3": 30, "V2": 29, "M4": 50, "V3": 49, "M5": 67, "V4": 66, "TM1": 126, "TV1": 125,
         "TM2": 134, "TV2": 133}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
VIAS = {"M1": ("V1", 0.19, 0.05, 0.05), "M2": ("V2", 0.19, 0.05, 0.05),
        "M3": ("V3", 0.19, 0.05, 0.05), "M4": ("V4", 0.19, 0.05, 0.05),
        "M5": ("TV1", 0.42, 0.10, 0.61), "TM1": ("TV2", 0.9, 0.50, 0.55)}
PITCH = 0.8          # band and riser pitch
BAND = 0.4           # band and riser width
TAP_SPAN = 36.0      # from a tap to the far end of the chunks after it


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def um(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


def subckt(path, name):
    devices, inside = {}, False
    for line in open(os.path.join(ROOT, path)):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            plain = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=") for w in words[1:] if "=" in w)
            devices[words[0]] = dict(nodes=plain[:-1], model=plain[-1], **params)
    return devices


class Netlist:
    def __init__(self, path, name, plan=None):
        self.name = name
        self.devices = subckt(path, name)
        self.plan = plan or {}
        self.drawn = {k: 0 for k in self.devices}

    def fingers(self, inst):
        if inst not in self.devices:
            sys.exit("ermsha_layout: %s is placed but is not in %s" % (inst, self.name))
        d = self.devices[inst]
        return self.plan.get(inst, int(d.get("ng", 1)) * int(d.get("m", 1)))

    def total_width(self, inst):
        d = self.devices[inst]
        return um(d["w"]) * int(d.get("m", 1))

    def finger_width(self, inst):
        # on the 10 nm grid, where the PCell still places its contacts
        return round(self.total_width(inst) / self.fingers(inst), 2)

    def split(self, inst, parts):
        total = self.fingers(inst)
        sizes = [total // parts + (i < total % parts) for i in range(parts)]
        return [Chunk(self, inst, k) for k in sizes if k]

    def check(self):
        for inst, n in self.drawn.items():
            d = self.devices[inst]
            if d["model"] == "cap_cmim":
                ok = n == 1
            else:
                drawn_w = n * self.finger_width(inst)
                ok = n == self.fingers(inst) and abs(drawn_w / self.total_width(inst) - 1) < 0.002
            if not ok:
                sys.exit("ermsha_layout: %s of %s drawn with %d of its fingers or units"
                         % (inst, self.name, n))


# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

def snap(v):
    return round(v * 200) / 200


def rect(cell, layer, x0, y0, x1, y1, datatype=0):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=LAYER[layer], datatype=datatype))


def box(cell, layer, x, y, w, h):
    x, y = snap(x), snap(y)
    rect(cell, layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def label(cell, layer, net, x0, y0, x1, y1):
    rect(cell, layer, x0, y0, x1, y1, datatype=2)
    cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                         layer=LAYER[layer], texttype=25))


def via(cell, x, y, bottom, top):
    i0, i1 = METALS.index(bottom), METALS.index(top)
    for lower in METALS[i0:i1]:
        upper = METALS[METALS.index(lower) + 1]
        cut, size, enc_lo, enc_hi = VIAS[lower]
        box(cell, cut, x, y, size, size)
        pad = {"M1": 0.31, "M5": 0.62, "TM1": 1.64, "TM2": 2.0}   # Metal2 to 4: 0.39
        lo = max(size + 2 * enc_lo, pad.get(lower, 0.39))
        hi = max(size + 2 * enc_hi, pad.get(upper, 0.39))
        box(cell, lower, x, y, lo, lo)
        box(cell, upper, x, y, hi, hi)


# ----------------------------------------------------------------------------
# PCells
# ----------------------------------------------------------------------------

DEVICES = {}


def device(pcell, **params):
    text = {k: (v if isinstance(v, str) else "%gu" % v) for k, v in params.items()}
    name = "ermsha_" + pcell + "_" + "_".join(
        k + re.sub(r"[^0-9a-z]", "p", text[k]) for k in sorted(text))
    if name not in DEVICES:
        path = os.path.join(DEV_DIR, name + ".gds")
        if not os.path.exists(path):
            os.makedirs(DEV_DIR, exist_ok=True)
            request = os.path.join(DEV_DIR, name + ".json")
            json.dump([{"name": name, "pcell": pcell, "params": text}], open(request, "w"))
            subprocess.run([PYTHON_EXE, os.path.join(ROOT, "layout", "gen_devices.py"),
                            request, DEV_DIR], check=True,
                           env=dict(os.environ, KLAYOUT_PATH=os.path.join(
                               os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")))
        lib = gdstk.read_gds(path)
        DEVICES[name] = lib.top_level()[0]
    return DEVICES[name]


def shapes(cell, layer):
    out = []
    for p in cell.polygons:
        if p.layer == LAYER[layer] and p.datatype == 0:
            (x0, y0), (x1, y1) = p.bounding_box()
            out.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(set(out))


class Chunk:
    def __init__(self, netlist, inst, k, dummy_net=None, like=None):
        d = netlist.devices[inst if like is None else like]
        self.pmos = "pmos" in d["model"]
        self.finger_width = netlist.finger_width(inst if like is None else like)
        self.l = um(d["l"])
        self.k = k
        self.inst = inst
        if dummy_net is None:                          # d g s b
            netlist.drawn[inst] += k
            self.d, self.g, self.s = d["nodes"][0], d["nodes"][1], d["nodes"][2]
        else:                                          # a dummy: one net everywhere
            self.d = self.g = self.s = dummy_net
        self.cell = device("pmos" if self.pmos else "nmos", w=round(self.finger_width * k, 4), l=self.l, ng=str(k))
        self.strips = [(x0 + x1) / 2 for x0, y0, x1, y1 in shapes(self.cell, "M1")
                       if y1 - y0 > 0.9 * self.finger_width]
        self.strips = sorted(set(round(x, 3) for x in self.strips))
        assert len(self.strips) == k + 1, (inst, self.strips)
        polys = shapes(self.cell, "GatPoly")
        self.poly_x0, self.poly_x1 = polys[0][0], polys[-1][2]
        self.gate_centers = [(p[0] + p[2]) / 2 for p in polys]
        activ = shapes(self.cell, "Activ")
        self.width = max(a[2] for a in activ)

    def sd_net(self, i):
        return self.s if i % 2 == 0 else self.d


# ----------------------------------------------------------------------------
# Banks and risers
# ----------------------------------------------------------------------------

def tie_ring(cell, kind, x0, y0, x1, y1):
    side = device(kind, w=1.0, l=round(y1 - y0 - 2.8, 3))      # clear of the ends' contacts
    for x in (x0, x1 - 1.0):
        cell.add(gdstk.Reference(side, (snap(x), snap(y0 + 1.4))))
    end = device(kind, w=round(x1 - x0, 3), l=1.0)
    for y in (y0, y1 - 1.0):
        cell.add(gdstk.Reference(end, (snap(x0), snap(y))))
    for a, b, c, d in ((x0, y0, x1, y0 + 1), (x0, y1 - 1, x1, y1),
                       (x0, y0, x0 + 1, y1), (x1 - 1, y0, x1, y1)):
        rect(cell, "M1", a + 0.08, b + 0.08, c - 0.08, d - 0.08)


class Cell:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.bands = []          # (net, y, x0, x1) of Metal2, drawn by finish()
        self.extra = {}          # net -> further y the riser must reach
        self.risers = {}         # net -> x

    def bank(self, x0, y0, chunks, tap, well=None, ring=False):
        c = self.cell
        sd, gates = [], []
        for chunk in chunks:
            for n in (chunk.s, chunk.d):
                if n not in sd and n != tap:
                    sd.append(n)
            if chunk.g not in gates:
                gates.append(chunk.g)
        sd.insert(len(sd) // 2, tap)        # the tap's band between the others'
        yb = {n: y0 + 0.5 + i * PITCH for i, n in enumerate(sd)}
        yd = y0 + 0.5 + len(sd) * PITCH + 0.4
        H = max(chunk.finger_width for chunk in chunks)
        yg = {n: yd + H + 1.0 + i * PITCH for i, n in enumerate(gates)}
        top = yd + H + 1.0 + len(gates) * PITCH
        # Taps stand at both ends and between chunks, so that two taps are at
        # most TAP_SPAN + 1.3 um apart and no part of a device lies 20 um from
        # one (LU.a, LU.b).  A chunk too long to fit between two taps stops the
        # script.
        tapcell = device("ntap1" if well else "ptap1", w=1.0, l=round(max(H, 1.0), 3))
        for chunk in chunks:
            if chunk.width + 1.3 > TAP_SPAN:
                sys.exit("ermsha_layout: a chunk of %s is %.1f um long, too long to stand "
                         "between two taps" % (chunk.inst, chunk.width))

        def tap_at(x):
            c.add(gdstk.Reference(tapcell, (snap(x), snap(yd))))
            rect(c, "M1", x + 0.37, yb[tap], x + 0.63, yd + 0.5)
            via(c, x + 0.5, yb[tap], "M1", "M2")
            return x + 1.0

        last = tap_at(x0)
        x = last + 1.3
        for chunk in chunks:
            if x + chunk.width - last > TAP_SPAN and x > last + 1.31:
                last = tap_at(x + 0.3)
                x = last + 1.3
            c.add(gdstk.Reference(chunk.cell, (snap(x), snap(yd))))
            for i, sx in enumerate(chunk.strips):
                y = yb[chunk.sd_net(i)]
                rect(c, "M1", x + sx - 0.08, y, x + sx + 0.08, yd + 0.1)
                via(c, x + sx, y, "M1", "M2")
            top_d = yd + chunk.finger_width
            bx0, bx1 = min(chunk.poly_x0, chunk.gate_centers[0] - 0.15), max(chunk.poly_x1, chunk.gate_centers[-1] + 0.15)
            rect(c, "GatPoly", x + bx0, top_d + 0.10, x + bx1, top_d + 0.52)
            for pc in chunk.gate_centers:
                box(c, "Cont", x + pc, top_d + 0.37, 0.16, 0.16)
            rect(c, "M1", x + bx0, top_d + 0.24, x + bx1, top_d + 0.50)
            xm = x + (chunk.poly_x0 + chunk.poly_x1) / 2
            rect(c, "M1", xm - 0.13, top_d + 0.24, xm + 0.13, yg[chunk.g])
            via(c, xm, yg[chunk.g], "M1", "M2")
            x += chunk.width + 1.0
        right = edge = tap_at(x + 0.3)
        if well:
            rect(c, "NWell", x0 - 0.5, yd - 1.0, right + 0.6, yd + H + 0.9)
        if ring:
            X0, Y0, X1, Y1 = x0 - 3.0, y0 - 2.0, right + 3.0, top + 1.5
            tie_ring(c, "ntap1" if well else "ptap1", X0, Y0, X1, Y1)
            via(c, X1 - 0.5, yb[tap], "M1", "M2")
            if well:
                rect(c, "NWell", X0 - 0.5, Y0 - 0.5, X1 + 0.5, Y1 + 0.5)
                # substrate ring around the well, to vss
                S0, S1 = (X0 - 2.5, Y0 - 2.5), (X1 + 2.5, Y1 + 2.5)
                tie_ring(c, "ptap1", *S0, *S1)
                via(c, S1[0] - 0.5, S0[1] + 0.5, "M1", "M2")
                self.bands.append(["vss", S0[1] + 0.5, S1[0] - 0.7, S1[0]])
                top, edge = S1[1], S1[0]
        for n, y in list(yb.items()) + list(yg.items()):
            self.bands.append([n, y, x0 + 0.2, right])
        return top, edge

    def riser_column(self, x0, nets):
        for i, n in enumerate(nets):
            if n:
                self.risers[n] = x0 + i * PITCH

    def finish(self):
        c = self.cell
        ys = {}
        for n, y, x0, x1 in self.bands:
            if n in self.risers:
                x1 = max(x1, self.risers[n] + 0.2)
                via(c, self.risers[n], y, "M2", "M3")
                ys.setdefault(n, []).append(y)
            rect(c, "M2", x0, y - BAND / 2, x1, y + BAND / 2)
        for n, x in self.risers.items():
            y = ys.get(n, []) + self.extra.get(n, [])
            if y:
                rect(c, "M3", x - BAND / 2, min(y) - 0.2, x + BAND / 2, max(y) + 0.2)
        return c


def pin_stub(block, net, y, x_edge, layer="M4", port=True):
    x = block.risers[net]
    block.extra.setdefault(net, []).append(y)
    via(block.cell, x, y, "M3", layer)
    rect(block.cell, layer, x, y - 0.25, x_edge, y + 0.25)
    if port:
        lo, hi = sorted((x_edge, x_edge - 0.5 if x_edge > x else x_edge + 0.5))
        label(block.cell, layer, net, lo, y - 0.25, hi, y + 0.25)


# ----------------------------------------------------------------------------
# ermsha_amp_net: capacitor array, dummy ring, switches of both sides
# ----------------------------------------------------------------------------

# core of the array, top row first
ARRAY = ["Sn Sp Sn Sp",
         "Fn Fp Fn Fp",
         "Fp Xp Xn Fn",
         "Sp Sn Sp Sn"]
AY = 20.0                   # lower edge of the array's first row
LINES = (0.26, 0.74)        # summing-node lines over each unit, side p and n, in units
# The array's wiring adds 3.6 fF to Cf - Cx of each side but only 5.6 fF to Cs,
# where a gain of 2 needs twice as much, so the gain falls by 0.07 %.  A Metal3
# run of the top plate's net beside the summing node's riser (length in um)
# adds the missing coupling to Cs.
TRIM = ("tp", 15.0)
BUSES = {"outp": 1.6, "tp": 2.6, "tn": 3.6, "outn": 4.6}   # bottom-plate buses under a row


def unit_pitch(net):
    sides = {(um(d["w"]), um(d["l"])) for d in net.devices.values() if d["model"] == "cap_cmim"}
    assert len(sides) == 1 and len(set(*sides)) == 1, "unit capacitors differ: %s" % sides
    U = sides.pop()[0]
    t0, _, t1, _ = shapes(device("cmim", w=U, l=U), "TM1")[0]      # its top plate's TopMetal1
    PX = max(U + 4.2, t1 - t0 + 5.1)        # room for a dummy's TopMetal1 tab between them
    return U, PX, U + 6.0, (t0 + t1 + PX) / 2


def zone(net):
    block = Cell("ermsha_amp_net_zone")
    sw = net.split("xsdp", 1) + net.split("xsap", 1) + net.split("xsrp", 1)
    for n in ("xsdn", "xsan", "xsrn"):      # drawn by the mirror, so sized alike
        size = lambda d: [d.get(k) for k in ("w", "l", "ng", "m")]
        assert size(net.devices[n]) == size(net.devices[n[:3] + "p"]), n
        net.drawn[n] = net.fingers(n)
    _, right = block.bank(0.6, 6.0, sw, "vss")
    # The summing node's riser stands away from the outputs and the top plate,
    # whose coupling would add to Cf, Cx or Cs.  The empty slot beside it holds
    # the gain trim.
    block.riser_column(right + 1.2, ["outp", "tp", "phrb", "phr", "vss", None, "sp", None, "vx"])
    width = block.risers["vx"] + 1.5
    return block, width


def amp_net(pins):
    net = Netlist("spice/ermsha_amp_net.sp", "ermsha_amp_net")
    zone_p, zone_width = zone(net)
    top = Cell("ermsha_amp_net")
    c = top.cell
    ax, ay = zone_width + 4.0, AY                # lower left MIM corner of the ring's unit (0, 0)
    U, PX, PY, gap_x = unit_pitch(net)
    unit = device("cmim", w=U, l=U)
    W = 2 * zone_width + 8.0 + 5 * PX + U           # cell width
    mirror = lambda x: W - x
    # units: ring of dummies, core from the netlist
    count = {}
    core_rows = range(1, 5)
    for r in range(6):
        for col in range(6):
            x, y = ax + col * PX, ay + r * PY
            c.add(gdstk.Reference(unit, (snap(x), snap(y))))
            dummy = r in (0, 5) or col in (0, 5)
            if dummy:
                continue
            kind, side = ARRAY[4 - r][3 * (col - 1)], ARRAY[4 - r][3 * (col - 1) + 1]
            count[kind + side] = count.get(kind + side, 0) + 1
            inst = "xc%s%s%d" % (kind.lower(), side, count[kind + side])
            net.drawn[inst] += 1
            tnet, bnet = net.devices[inst]["nodes"]
            assert tnet == "s" + side, inst
            # bottom plate: a Metal5 tab down over the four buses of the gap below
            xm = x + U / 2
            rect(c, "M5", xm - 0.5, y - 0.6, xm + 0.5, y - 5.0)
            via(c, xm - 0.3, y - BUSES[bnet], "M4", "M5")
            via(c, xm + 0.3, y - BUSES[bnet], "M4", "M5")
            # top plate: TopVia2 to the summing node's TopMetal2 line above it
            line_y = y + (LINES[0] if side == "p" else LINES[1]) * U
            via(c, xm - 3.0, line_y, "TM1", "TM2")
            via(c, xm + 3.0, line_y, "TM1", "TM2")
    net.check()
    # summing-node lines (TopMetal2) and their trunks, one per side
    xs_p, xs_n = zone_p.risers["sp"], mirror(zone_p.risers["sp"])
    y_stack = ay + 5 * PY + U / 2      # over the top dummy row
    for r in core_rows:
        y = ay + r * PY
        yp, yn = y + LINES[0] * U, y + LINES[1] * U
        rect(c, "TM2", xs_p - 1.0, yp - 1.0, ax + 4 * PX + U, yp + 1.0)
        rect(c, "TM2", ax + PX, yn - 1.0, xs_n + 1.0, yn + 1.0)
    for x in (xs_p, xs_n):
        rect(c, "TM2", x - 1.0, ay + PY + LINES[0] * U - 1.0, x + 1.0, y_stack + 1.0)
    # bottom-plate buses (Metal4) in the gap under each core row
    xo_p, xt_p = zone_p.risers["outp"], zone_p.risers["tp"]
    xo_n, xt_n = mirror(xo_p), mirror(xt_p)
    for r in core_rows:
        y = ay + r * PY
        for n, x0, x1 in (("outp", xo_p, ax + 5 * PX), ("tp", xt_p, ax + 5 * PX),
                          ("tn", ax + U, xt_n), ("outn", ax + U, xo_n)):
            rect(c, "M4", x0, y - BUSES[n] - 0.25, x1, y - BUSES[n] + 0.25)
    # dummy ring: Metal5 plates joined, each top plate tied down to its own plate
    x_end, y_end = ax + 5 * PX, ay + 5 * PY
    for x0, y0, x1, y1 in ((ax, ay, x_end, ay), (ax, y_end, x_end, y_end),
                           (ax, ay, ax, y_end), (x_end, ay, x_end, y_end)):
        rect(c, "M5", x0 + 2.0, y0 + 2.0, x1 + U - 2.0, y1 + U - 2.0)
    for r in range(6):
        for col in range(6):
            if not (r in (0, 5) or col in (0, 5)):
                continue
            x, y = ax + col * PX, ay + r * PY
            if r == 0:
                tx = x + gap_x - (PX if col == 5 else 0)          # in the column gap
                ty = y + U / 2
                rect(c, "TM1", x + U / 2, ty - 0.82, tx, ty + 0.82)
            else:
                tx, ty = x + U / 2, y - 2.9
                rect(c, "TM1", tx - 0.82, ty, tx + 0.82, y + U / 2)
                rect(c, "M5", tx - 0.5, ty - 0.5, tx + 0.5, y)
            via(c, tx, ty, "M5", "TM1")
    # substrate ring (ptap) around the array, Metal1 closed at the corners
    rx0, ry0, rx1, ry1 = ax - 3.0, ay - 3.0, x_end + U + 3.0, y_end + U + 3.0
    tie_ring(c, "ptap1", rx0, ry0, rx1, ry1)
    # the dummy ring to the substrate ring, at two corners
    rect(c, "M5", rx0 + 0.1, y_end + U - 2.8, ax + 3.0, y_end + U - 2.0)
    rect(c, "M5", x_end + U - 3.0, y_end + U - 2.8, rx1 - 0.1, y_end + U - 2.0)
    for x in (rx0 + 0.5, rx1 - 0.5):
        via(c, x, y_end + U - 2.4, "M1", "M5")
    # the two zones, and what joins them
    c.add(gdstk.Reference(zone_p.cell, (0, 0)))
    c.add(gdstk.Reference(zone_p.cell, (snap(W), 0), x_reflection=True, rotation=3.141592653589793))
    for y, n in ((1.0, "vx"), (2.0, "phr"), (3.0, "phrb")):
        rect(c, "M2", zone_p.risers[n] - 0.3, y - 0.2, mirror(zone_p.risers[n]) + 0.3, y + 0.2)
        for x in (zone_p.risers[n], mirror(zone_p.risers[n])):
            via(c, x, y, "M2", "M3")
        zone_p.extra.setdefault(n, []).append(y)
        label(c, "M2", n, W / 2 - 0.5, y - 0.2, W / 2 + 0.5, y + 0.2)
    # vss riser to the substrate ring
    yv = ry0 + 0.5
    zone_p.extra.setdefault("vss", []).append(yv)
    for x in (zone_p.risers["vss"], mirror(zone_p.risers["vss"])):
        via(c, x, yv, "M2", "M3")
    rect(c, "M2", zone_p.risers["vss"] - 0.3, yv - 0.2, mirror(zone_p.risers["vss"]) + 0.3, yv + 0.2)
    via(c, rx0 + 0.5, yv, "M1", "M2")
    via(c, rx1 - 0.5, yv, "M1", "M2")
    # the summing node's riser up to its TopMetal2 trunk
    zone_p.extra.setdefault("sp", []).append(y_stack)
    via(zone_p.cell, zone_p.risers["sp"], y_stack, "M3", "TM2")
    # buses to the outp and tp risers
    for r in core_rows:
        y = ay + r * PY
        zone_p.extra.setdefault("outp", []).extend([y - BUSES["outp"], y - BUSES["outn"]])
        zone_p.extra.setdefault("tp", []).extend([y - BUSES["tp"], y - BUSES["tn"]])
        for x, n in ((xo_p, "outp"), (xt_p, "tp"), (xt_n, "tn"), (xo_n, "outn")):
            via(c, x, y - BUSES[n], "M3", "M4")
    # gain trim beside the summing node's riser
    net_trim, length = TRIM
    if length:
        x_trim, y_trim = zone_p.risers["sp"] + PITCH, ay + PY
        rect(zone_p.cell, "M3", x_trim - BAND / 2, y_trim - 0.2, x_trim + BAND / 2, y_trim + length)
        for x in (x_trim, zone_p.risers[net_trim]):
            via(zone_p.cell, x, y_trim, "M3", "M4")
        rect(zone_p.cell, "M4", zone_p.risers[net_trim], y_trim - 0.25, x_trim, y_trim + 0.25)
        zone_p.extra[net_trim].append(y_trim)
    # tp reaches the top edge for its port
    H = ry1 + 2.0
    zone_p.extra["tp"].append(H - 0.3)
    # the opamp's pins on the zone's outer edge
    for n, y in pins.items():
        pin_stub(zone_p, n, y, 0.0, port=False)
    zone_p.finish()
    # ports, in the top cell
    for n, s in (("p", 1), ("n", -1)):
        X = (lambda x: x) if s == 1 else mirror
        for pn, y in pins.items():
            name = {"sp": "s" + n, "outp": "out" + n}.get(pn, pn)
            label(c, "M4", name, X(0.0), y - 0.25, X(0.5), y + 0.25)
        xt = X(zone_p.risers["tp"])
        label(c, "M3", "t" + n, xt - 0.2, H - 0.8, xt + 0.2, H - 0.1)
    return c, W, H


# ----------------------------------------------------------------------------
# ermsha_opamp
# ----------------------------------------------------------------------------

# Only the cascodes and the load get fewer, wider fingers than the schematic,
# each of the device's whole W over this count.  The kit's models depend on the
# finger's width (an NMOS of 24u at L = 4u carries 53 % more per um than one of
# 2.4u), so a mirror drawn with other fingers than its reference would not copy
# its current.
FINGERS = {
    "xmncd": 12, "xmncx": 12,
    "xmpld": 8,  "xmplx": 8,
    "xmpcd": 12, "xmpcx": 12,
}


def opamp(pins):
    net = Netlist("spice/ermsha_opamp.sp", "ermsha_opamp", FINGERS)
    split = net.split
    block = Cell("ermsha_opamp")

    def alternate(a, b):                       # a b b a a b b a
        out = []
        for i, (x, y) in enumerate(zip(a, b)):
            out += [x, y] if i % 2 == 0 else [y, x]
        return out

    cc = net.devices["xcc"]
    net.drawn["xcc"] = 1
    # Cc in as few equal pieces as keep each under the kit's largest MIM (MIM.g)
    cc_w, cc_l = um(cc["w"]), um(cc["l"])
    pieces = math.ceil(cc_w * cc_l / 5600.0)
    piece_l = round(cc_l / pieces, 2)
    cap = device("cmim", w=cc_w, l=piece_l)
    x0 = cc_w + 6.0
    y = 0.0
    dummy = lambda: Chunk(net, "xmpim", 1, dummy_net="tail", like="xmpim")
    tails = split("xmptl", 2)
    im, ip = split("xmpim", 4), split("xmpip", 4)
    sd, sx = split("xmnsd", 8), split("xmnsx", 8)
    groups = [
        # NMOS bias and output sink
        (split("xmnib", 1) + split("xmnbp", 1) + split("xmncp", 1) + split("xmnbo", 1) + split("xmncn", 1)
         + split("xmno", 1), "vss", None)]
    # folding sinks over four rows, a b b a in each row and swapped row by row,
    # in chunks of five fingers that fit between two taps
    for i in range(4):
        a, b = sd[2 * i:2 * i + 2], sx[2 * i:2 * i + 2]
        groups.append((alternate(a, b) if i % 2 == 0 else alternate(b, a), "vss", None))
    groups += [
        # NMOS cascodes
        (alternate(split("xmncd", 4), split("xmncx", 4)), "vss", None),
        # input pair, a dummy finger at each end
        ([dummy()] + alternate(im, ip) + [dummy()], "tail", "tail", True),
        # tail halves around the PMOS bias
        (tails[:1] + split("xmpbp", 1) + split("xmpcn", 1) + split("xmpcp", 1) + split("xmpbo", 1) + tails[1:],
         "vdd", "vdd"),
        # mirror load and PMOS cascodes
        (alternate(split("xmpld", 4), split("xmplx", 4)) + alternate(split("xmpcd", 4), split("xmpcx", 4)),
         "vdd", "vdd"),
        # output source
        (split("xmpo", 1), "vdd", "vdd"),
        # vcn decoupling, in three chunks so that taps stand between them
        (split("xmccn", 3), "vss", None),
    ]
    net.check()
    right = 0
    for chunks, tap, well, *ring in groups:
        if ring:
            y += 3.0                            # room for the substrate ring
        top, r = block.bank(x0, y, chunks, tap, well, bool(ring))
        y = top + 3.0
        right = max(right, r)
    H = y + 1.0
    # risers: the folding nodes and the inputs apart, quiet nets between them
    order = ["vdd", "fd", "vss", "fx", "ib", "inm", "vcn", "inp", "tail", "vbo", "out",
             "vbp", "x", "vcp", "y", "pd", "px"]
    found = {b[0] for b in block.bands}
    nets = [n for n in order if n in found] + sorted(found - set(order))
    block.riser_column(right + 1.5, nets)
    W = right + 1.5 + len(nets) * PITCH + 1.0
    # Cc at the left, plates to the out and fx risers by Metal4
    mid = (min(pins.values()) + max(pins.values())) / 2
    assert min(abs(y - mid) for y in pins.values()) > 3.0, pins
    ybot, ytop = mid - 2.0, mid + 2.0
    yc = (ybot + ytop) / 2 - (pieces * piece_l + (pieces - 1) * 2.0) / 2
    for i in range(pieces):
        yi = yc + i * (piece_l + 2.0)
        block.cell.add(gdstk.Reference(cap, (2.0, snap(yi))))
        if i:
            rect(block.cell, "M5", 2.0, yi - 2.5, 2.0 + cc_w, yi)
            rect(block.cell, "TM1", 2.0 + cc_w / 2 - 2.0, yi - 2.5, 2.0 + cc_w / 2 + 2.0, yi + 1.0)
    # bottom plate (fx): a Metal5 tab right of the plate
    rect(block.cell, "M5", 2.0 + cc_w, ybot - 1.0, 2.0 + cc_w + 2.5, ybot + 1.0)
    for dy in (-0.4, 0.4):
        via(block.cell, 2.0 + cc_w + 2.0, ybot + dy, "M4", "M5")
    rect(block.cell, "M4", 2.0 + cc_w + 1.7, ybot - 0.4, block.risers[cc["nodes"][1]], ybot + 0.4)
    # top plate (out): TopMetal1 tab over a Metal5 island
    rect(block.cell, "TM1", 2.0 + cc_w - 1.0, ytop - 0.82, 2.0 + cc_w + 3.5, ytop + 0.82)
    via(block.cell, 2.0 + cc_w + 2.7, ytop, "M5", "TM1")
    via(block.cell, 2.0 + cc_w + 2.7, ytop, "M4", "M5")
    rect(block.cell, "M4", 2.0 + cc_w + 2.4, ytop - 0.4, block.risers[cc["nodes"][0]], ytop + 0.4)
    for n, yy in ((cc["nodes"][1], ybot), (cc["nodes"][0], ytop)):
        via(block.cell, block.risers[n], yy, "M3", "M4")
        block.extra.setdefault(n, []).append(yy)
    # pins at the right edge, ib and vdd on their risers
    for n, yy in pins.items():
        pin_stub(block, n, yy, W)
    block.extra.setdefault("vdd", []).append(H - 0.5)
    block.finish()
    for n in ("ib", "vdd"):
        x = block.risers[n]
        yy = H - 1.0 if n == "vdd" else min(b[1] for b in block.bands if b[0] == "ib")
        label(block.cell, "M3", n, x - 0.2, yy - 0.2, x + 0.2, yy + 0.2)
    return block, W, H


# ----------------------------------------------------------------------------
# ermsha_amp: the two opamps mirrored about the array's axis, by abutment
# ----------------------------------------------------------------------------

def write(cell):
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    lib.add(cell, *cell.dependencies(True))
    lib.write_gds(os.path.join(GDS_DIR, cell.name + ".gds"), timestamp=datetime.datetime(2026, 1, 1))


def main():
    os.makedirs(GDS_DIR, exist_ok=True)
    # the opamp's pins meet the zone's, at rows of the array
    ay = AY
    U, PX, PY, _ = unit_pitch(Netlist("spice/ermsha_amp_net.sp", "ermsha_amp_net"))
    pins = {"sp": ay + 2 * PY + 0.4 * U, "vx": ay + 2 * PY + 0.6 * U, "outp": ay + 3 * PY + 0.4 * U,
            "vss": ay + 3 * PY + 0.6 * U}
    net_cell, net_width, net_height = amp_net(pins)
    op_pins = {"inm": pins["sp"], "inp": pins["vx"], "out": pins["outp"], "vss": pins["vss"]}
    op, op_width, op_height = opamp(op_pins)
    op_cell = op.cell
    write(op_cell)
    write(net_cell)
    amp = gdstk.Cell("ermsha_amp")
    amp.add(gdstk.Reference(op_cell, (snap(-op_width), 0)))
    amp.add(gdstk.Reference(net_cell, (0, 0)))
    amp.add(gdstk.Reference(op_cell, (snap(net_width + op_width), 0), x_reflection=True, rotation=3.141592653589793))
    # vdd of the two opamps joined over the top
    xv = op.risers["vdd"] - op_width
    yv = max(op_height, net_height) + 1.5
    for x in (xv, -xv + net_width):
        rect(amp, "M3", x - 0.2, op_height - 1.0, x + 0.2, yv)
        via(amp, x, yv, "M3", "M4")
    rect(amp, "M4", xv, yv - 0.5, -xv + net_width, yv + 0.5)
    label(amp, "M4", "vdd", net_width / 2 - 0.5, yv - 0.5, net_width / 2 + 0.5, yv + 0.5)
    # ports of the assembly, on its children's pins
    for lab in net_cell.labels:
        if lab.text in ("tp", "tn", "phr", "phrb", "vx", "outp", "outn", "vss"):
            layer = [k for k, v in LAYER.items() if v == lab.layer][0]
            x, yy = lab.origin
            label(amp, layer, lab.text, x - 0.1, yy - 0.1, x + 0.1, yy + 0.1)
    ib = [lab for lab in op_cell.labels if lab.text == "ib"][0]
    label(amp, "M3", "ibp", ib.origin[0] - op_width - 0.1, ib.origin[1] - 0.1, ib.origin[0] - op_width + 0.1, ib.origin[1] + 0.1)
    x = net_width + op_width - ib.origin[0]
    label(amp, "M3", "ibn", x - 0.1, ib.origin[1] - 0.1, x + 0.1, ib.origin[1] + 0.1)
    write(amp)
    print("ermsha_layout: opamp %.1f x %.1f um, network %.1f x %.1f um, core %.1f x %.1f um"
          % (op_width, op_height, net_width, net_height, 2 * op_width + net_width, max(op_height, net_height) + 2))


if __name__ == "__main__":
    main()
