#!/usr/bin/env python3
"""Draw the thalpix core (circuit/core.spice) on the kit's PCells with gdstk."""

import argparse
import os
import subprocess
import sys
from math import pi
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# Devices of the core, nets at the core's level
# name, model, w (um), l (um), fingers, drain or MIM top, gate or MIM bottom, source
DEVICES = [
    # csa
    ("csa.XMin", "nmos", 10, 0.5, 1, "csa.x", "in", "vss"),
    ("csa.XMcasn", "nmos", 4, 0.5, 2, "amp", "vb_casn", "csa.x"),
    ("csa.XMcasp", "pmos", 6, 0.5, 2, "amp", "vb_casp", "csa.y"),
    ("csa.XMload", "pmos", 12, 4, 1, "csa.y", "vb_load", "vdd"),
    ("csa.XMfol", "nmos", 2, 0.25, 1, "vdd", "amp", "out"),
    ("csa.XMsink", "nmos", 1, 1, 1, "out", "vb_fol", "vss"),
    # feedback
    ("feedback.XCf", "cmim", 2.255, 2.255, 1, "in", "fb", None),
    ("feedback.XMrst", "nmos", 0.3, 0.13, 1, "fb", "rst", "in"),
    ("feedback.XMktail", "pmos", 0.5, 4, 1, "feedback.kc", "vb_krum", "vdd"),
    ("feedback.XMkref", "pmos", 0.3, 1, 1, "in", "vref", "feedback.kc"),
    ("feedback.XMkfb", "pmos", 0.3, 1, 1, "vss", "fb", "feedback.kc"),
    ("feedback.XMkcopy", "pmos", 0.5, 4, 1, "feedback.kr", "vb_krum", "vdd"),
    ("feedback.XMkrep1", "pmos", 0.3, 1, 1, "feedback.km", "vref", "feedback.kr"),
    ("feedback.XMkrep2", "pmos", 0.3, 1, 1, "feedback.km", "vref", "feedback.kr"),
    ("feedback.XMkdiodea1", "nmos", 0.3, 2, 1, "feedback.km", "feedback.km", "feedback.kma1"),
    ("feedback.XMkdiodea2", "nmos", 0.3, 2, 1, "feedback.kma1", "feedback.km", "feedback.kma2"),
    ("feedback.XMkdiodea3", "nmos", 0.3, 2, 1, "feedback.kma2", "feedback.km", "feedback.kma3"),
    ("feedback.XMkdiodea4", "nmos", 0.3, 2, 1, "feedback.kma3", "feedback.km", "vss"),
    ("feedback.XMkdiodeb1", "nmos", 0.3, 2, 1, "feedback.km", "feedback.km", "feedback.kmb1"),
    ("feedback.XMkdiodeb2", "nmos", 0.3, 2, 1, "feedback.kmb1", "feedback.km", "feedback.kmb2"),
    ("feedback.XMkdiodeb3", "nmos", 0.3, 2, 1, "feedback.kmb2", "feedback.km", "feedback.kmb3"),
    ("feedback.XMkdiodeb4", "nmos", 0.3, 2, 1, "feedback.kmb3", "feedback.km", "vss"),
    ("feedback.XMksink1", "nmos", 0.3, 2, 1, "in", "feedback.km", "feedback.ks1"),
    ("feedback.XMksink2", "nmos", 0.3, 2, 1, "feedback.ks1", "feedback.km", "feedback.ks2"),
    ("feedback.XMksink3", "nmos", 0.3, 2, 1, "feedback.ks2", "feedback.km", "feedback.ks3"),
    ("feedback.XMksink4", "nmos", 0.3, 2, 1, "feedback.ks3", "feedback.km", "vss"),
    ("feedback.XCkm", "cmim", 3, 3, 1, "feedback.km", "vss", None),
    ("feedback.XMdtaila", "pmos", 2, 1, 1, "feedback.dc", "vb_dis", "vdd"),
    ("feedback.XMdtailb", "pmos", 2, 1, 1, "feedback.dc", "vb_dis", "vdd"),
    ("feedback.XMdsteer", "pmos", 1, 0.13, 1, "vss", "dis", "feedback.dc"),
    ("feedback.XCkick", "cmim", 2.4, 2.4, 1, "feedback.dc", "dis", None),
    ("feedback.XMdref", "pmos", 3, 0.25, 1, "in", "vref", "feedback.dc"),
    ("feedback.XMdfb", "pmos", 3, 0.25, 1, "feedback.dl", "fb", "feedback.dc"),
    ("feedback.XMdload", "nmos", 0.4, 0.25, 2, "feedback.dl", "feedback.dl", "vss"),
    ("feedback.XMdcopy", "pmos", 8, 1, 1, "feedback.dr", "vb_dis", "vdd"),
    ("feedback.XMdrep1", "pmos", 6, 0.25, 1, "feedback.dg", "vref", "feedback.dr"),
    ("feedback.XMdrep2", "pmos", 6, 0.25, 1, "feedback.dg", "vref", "feedback.dr"),
    ("feedback.XMddiode", "nmos", 1.6, 0.25, 8, "feedback.dg", "feedback.dg", "vss"),
    ("feedback.XCres", "cmim", 5, 5, 1, "feedback.dg", "vss", None),
    ("feedback.XMdpass", "nmos", 0.3, 0.13, 1, "feedback.sg", "dis", "feedback.dg"),
    ("feedback.XMdclamp", "nmos", 0.3, 0.13, 1, "feedback.sg", "feedback.dis_b", "vss"),
    ("feedback.XMdsink", "nmos", 0.4, 0.25, 2, "in", "feedback.sg", "feedback.dis_b"),
    ("feedback.XMdkick", "nmos", 1.5, 0.13, 1, "dis", "feedback.sg", "dis"),
    ("feedback.XMdcpass", "nmos", 0.3, 0.13, 1, "feedback.sgc", "feedback.dis_b", "feedback.dg"),
    ("feedback.XMdcclamp", "nmos", 0.3, 0.13, 1, "feedback.sgc", "dis", "vss"),
    ("feedback.XMddummy", "nmos", 0.15, 0.25, 1, "in", "feedback.sgc", "in"),
    ("feedback.XMinvp", "pmos", 0.6, 0.13, 1, "feedback.dis_b", "dis", "vdd"),
    ("feedback.XMinvn", "nmos", 1.2, 0.13, 1, "feedback.dis_b", "dis", "vss"),
    # discharge control
    ("control.XMlp1", "pmos", 1, 0.13, 1, "control.lp1", "fire", "vdd"),
    ("control.XMlp2", "pmos", 1, 0.13, 1, "control.qb", "control.q", "control.lp1"),
    ("control.XMln1", "nmos", 0.3, 0.13, 1, "control.qb", "fire", "vss"),
    ("control.XMln2", "nmos", 0.3, 0.13, 1, "control.qb", "control.q", "vss"),
    ("control.XMlp3", "pmos", 1.2, 0.13, 1, "control.lp3", "rst", "vdd"),
    ("control.XMlp4", "pmos", 1.2, 0.13, 1, "control.lp4", "control.clear", "control.lp3"),
    ("control.XMlp5", "pmos", 1.2, 0.13, 1, "control.q", "control.qb", "control.lp4"),
    ("control.XMln3", "nmos", 0.3, 0.13, 1, "control.q", "rst", "vss"),
    ("control.XMln4", "nmos", 0.3, 0.13, 1, "control.q", "control.clear", "vss"),
    ("control.XMln5", "nmos", 0.3, 0.13, 1, "control.q", "control.qb", "vss"),
    ("control.XMfp1", "pmos", 0.6, 0.13, 1, "control.qn", "control.q", "vdd"),
    ("control.XMfn1", "nmos", 0.3, 0.13, 1, "control.qn", "control.q", "vss"),
    ("control.XMfp2", "pmos", 1.2, 0.13, 1, "fired", "control.qn", "vdd"),
    ("control.XMfn2", "nmos", 0.6, 0.13, 1, "fired", "control.qn", "vss"),
    ("control.XMdstarve", "nmos", 0.5, 2, 1, "control.delay_tail", "vb_dly", "vss"),
    ("control.XMdn", "nmos", 0.3, 0.13, 1, "control.delay", "control.q", "control.delay_tail"),
    ("control.XMdp", "pmos", 0.6, 0.13, 1, "control.delay", "control.q", "vdd"),
    ("control.XCdelay", "cmim", 2.5, 2.5, 1, "control.delay", "vss", None),
    ("control.XMe1p", "pmos", 0.3, 0.5, 1, "control.e1", "control.delay", "vdd"),
    ("control.XMe1n", "nmos", 0.15, 0.5, 1, "control.e1", "control.delay", "vss"),
    ("control.XMe2p", "pmos", 0.6, 0.13, 1, "control.e2", "control.e1", "vdd"),
    ("control.XMe2n", "nmos", 0.3, 0.13, 1, "control.e2", "control.e1", "vss"),
    ("control.XMe3p", "pmos", 1.2, 0.13, 1, "dis_ctl", "control.e2", "vdd"),
    ("control.XMe3n", "nmos", 0.6, 0.13, 1, "dis_ctl", "control.e2", "vss"),
    ("control.XMpstarve", "nmos", 0.5, 2, 1, "control.width_tail", "vb_pulse", "vss"),
    ("control.XMpn", "nmos", 0.3, 0.13, 1, "control.width", "dis_ctl", "control.width_tail"),
    ("control.XMpp", "pmos", 0.6, 0.13, 1, "control.width", "dis_ctl", "vdd"),
    ("control.XCwidth", "cmim", 2.5, 2.5, 1, "control.width", "vss", None),
    ("control.XMw1p", "pmos", 0.3, 0.5, 1, "control.w1", "control.width", "vdd"),
    ("control.XMw1n", "nmos", 0.15, 0.5, 1, "control.w1", "control.width", "vss"),
    ("control.XMw2p", "pmos", 0.6, 0.13, 1, "control.w2", "control.w1", "vdd"),
    ("control.XMw2n", "nmos", 0.3, 0.13, 1, "control.w2", "control.w1", "vss"),
    ("control.XMcp1", "pmos", 1, 0.13, 1, "control.cp1", "control.w2", "vdd"),
    ("control.XMcp2", "pmos", 1, 0.13, 1, "control.clear", "fire", "control.cp1"),
    ("control.XMcn1", "nmos", 0.3, 0.13, 1, "control.clear", "control.w2", "vss"),
    ("control.XMcn2", "nmos", 0.3, 0.13, 1, "control.clear", "fire", "vss"),
    # injector
    ("injector.XMinvp", "pmos", 0.6, 0.13, 1, "injector.inj_b", "inj", "vdd"),
    ("injector.XMinvn", "nmos", 0.3, 0.13, 1, "injector.inj_b", "inj", "vss"),
    ("injector.XMhi", "pmos", 0.6, 0.13, 1, "injector.bottom", "injector.inj_b", "vtest_hi"),
    ("injector.XMlo", "nmos", 0.3, 0.13, 1, "injector.bottom", "injector.inj_b", "vtest_lo"),
    ("injector.XCinj", "cmim", 1.735, 1.735, 1, "in", "injector.bottom", None),
]

PORTS = ("in amp fb out fire fired rst dis_ctl dis inj vtest_hi vtest_lo vref vb_load vb_casp vb_casn vb_fol "
         "vb_krum vb_dis vb_dly vb_pulse vdd vss").split()

# Placement. The core is two tiles that share the vdd rail: the analog tile (CSA, feedback,
# injector) below it and the discharge control, mirrored, above it. In each tile a channel of
# Metal3 tracks joins the pins of an NMOS row below it and a PMOS row above it. Both rows press
# against the channel and reach their rails through Metal1 straps. Rows run left to right.
# ("dummy", X) is a tied-off copy of one finger of X, ("finger", X, k) draws finger k of X on
# its own, ("stack", X1, .., Xn) draws a series stack as one multi-finger device, ("ring", X) puts
# a substrate guard ring around X, and ("turn", X) lays a wide device on its side.
ANALOG_NMOS = [
    "csa.XMsink", "csa.XMfol", "csa.XMcasn", ("ring", ("turn", "csa.XMin")), "feedback.XCf",
    "injector.XCinj", "injector.XMlo", "injector.XMinvn", "feedback.XMrst",
    ("dummy", "feedback.XMkdiodea1"),
    ("stack", "feedback.XMkdiodea1", "feedback.XMkdiodea2", "feedback.XMkdiodea3", "feedback.XMkdiodea4"),
    ("stack", "feedback.XMksink1", "feedback.XMksink2", "feedback.XMksink3", "feedback.XMksink4"),
    ("stack", "feedback.XMkdiodeb1", "feedback.XMkdiodeb2", "feedback.XMkdiodeb3", "feedback.XMkdiodeb4"),
    ("dummy", "feedback.XMkdiodeb4"), "feedback.XCkm", "feedback.XCkick",
    "feedback.XMdload", "feedback.XMddummy", "feedback.XMdcpass", "feedback.XMdcclamp",
    ("dummy", "feedback.XMddiode"), *(("finger", "feedback.XMddiode", k) for k in range(4)),
    ("finger", "feedback.XMdsink", 0), ("finger", "feedback.XMdsink", 1),
    *(("finger", "feedback.XMddiode", k) for k in range(4, 8)), ("dummy", "feedback.XMddiode"),
    "feedback.XMdpass", "feedback.XMdkick", "feedback.XMdclamp", "feedback.XCres", "feedback.XMinvn",
]
ANALOG_PMOS = [
    ("turn", "csa.XMload"), "csa.XMcasp", "injector.XMhi", "injector.XMinvp",
    ("dummy", "feedback.XMkfb"), "feedback.XMkfb", "feedback.XMktail", "feedback.XMkref", "feedback.XMkrep1",
    "feedback.XMkcopy", "feedback.XMkrep2", ("dummy", "feedback.XMkrep2"),
    ("dummy", "feedback.XMdtaila"), "feedback.XMdtaila", "feedback.XMdref", "feedback.XMdfb", "feedback.XMdtailb",
    ("dummy", "feedback.XMdtailb"), "feedback.XMdsteer",
    ("dummy", "feedback.XMdrep1"), "feedback.XMdrep1", "feedback.XMdcopy", "feedback.XMdrep2",
    ("dummy", "feedback.XMdrep2"), "feedback.XMinvp",
]
CONTROL_NMOS = [
    "control.XMln1", "control.XMln2", "control.XMln3", "control.XMln4", "control.XMln5",
    "control.XMfn1", "control.XMfn2", "control.XMdn", "control.XMdstarve", "control.XCdelay",
    "control.XMe1n", "control.XMe2n", "control.XMe3n", "control.XMpn", "control.XMpstarve", "control.XCwidth",
    "control.XMw1n", "control.XMw2n", "control.XMcn1", "control.XMcn2",
]
CONTROL_PMOS = [
    "control.XMlp1", "control.XMlp2", "control.XMlp3", "control.XMlp4", "control.XMlp5",
    "control.XMfp1", "control.XMfp2", "control.XMdp", "control.XMe1p", "control.XMe2p", "control.XMe3p",
    "control.XMpp", "control.XMw1p", "control.XMw2p", "control.XMcp1", "control.XMcp2",
]
TILES = [(ANALOG_NMOS, ANALOG_PMOS), (CONTROL_NMOS, CONTROL_PMOS)]

# The input runs on Metal2 buses beside the rails, below the NMOS row and above the PMOS row,
# joined at the left end, and so it crosses no other signal. A switching net that couples to the
# input leaves its charge on Cf: 0.01 fF to a 1.2 V edge is already 75 e.
BUSES = ("in",)

# Only supplies and bias lines may run beside these nets' tracks, because their charge or their
# timing is set by small capacitors (the kick on dc, the sink gate, the delay and pulse ramps),
# or because they carry nA (the Krummenacher's tail and sink gate, which take about 0.5 us to
# recover from a kick and so carry it from one hit to the next).
ISOLATED = {"fb", "amp", "feedback.dc", "feedback.dl", "feedback.sg", "feedback.dg", "feedback.sgc",
            "feedback.kc", "feedback.kr", "feedback.km", "injector.bottom", "control.delay", "control.width"}

# The Krummenacher's nA nodes keep every other signal at least this many tracks away, because
# a Metal3 neighbour two tracks off over 20 um still couples about 1 fF.
SLOW = {"feedback.kc", "feedback.kr", "feedback.km"}
SLOW_DISTANCE = 4

# The kit's drawing grid is 5 nm, so MIM sides are drawn on it.
GRID = 0.005

# layers
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25)}

# rules and pitches (um)
VIA_SIZE = 0.19
VIA_END = 0.05              # metal past a via at a line end
PIN_PITCH = 0.44            # least distance between two pins of a row
GATE_TAB = 0.9              # gate pin beside the last column, kept apart from the drain's
TRACK_PITCH = 0.45
WIRE = 0.2
RAIL_GAP = 1.0              # tallest slot of a row to its rail
RAIL_HEIGHT = 1.0
SLOT_GAP = 0.6
CAP_GAP = 1.0
RING_MARGIN = 0.5
RING_WIDTH = 0.5
MARGIN_PITCH = 0.6          # supply and shared-net straps at the left end


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, side):
    box(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def via_stack(cell, x, y, top):
    """Vias from Metal1 up to Metal`top` at one point, with pads of legal area on the metals between."""
    for level in range(1, top):
        square(cell, VIA[level], x, y, VIA_SIZE)
        if level + 1 < top:
            box(cell, METAL[level + 1], x - WIRE / 2, y - 0.375, x + WIRE / 2, y + 0.375)
    box(cell, METAL[top], x - WIRE / 2, y - VIA_SIZE / 2 - VIA_END, x + WIRE / 2, y + VIA_SIZE / 2 + VIA_END)


# kit PCells

class Kit:
    """Each distinct PCell made once, by its own KLayout batch run, and read into gdstk."""

    def __init__(self, library, folder):
        self.library, self.folder, self.cells = library, folder, {}
        folder.mkdir(parents=True, exist_ok=True)

    def cell(self, device, **params):
        text = ",".join(f"{key}={value}" for key, value in params.items())
        name = device + "_" + "_".join(f"{key}{value}" for key, value in params.items()).replace(".", "p")
        if name in self.cells:
            return self.cells[name]
        path = self.folder / f"{name}.gds"
        if not path.exists():
            environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
            command = ["klayout", "-zz", "-t", "-r", str(ROOT / "layout" / "pcell.py"), "-rd", f"device={device}",
                       "-rd", f"params={text}", "-rd", f"name={name}", "-rd", f"out={path}.part"]
            subprocess.run(command, check=True, env=environment, stdout=subprocess.DEVNULL)
            os.replace(f"{path}.part", path)
        cell = next(each for each in gdstk.read_gds(str(path)).cells if each.name == name)
        self.library.add(cell)
        self.cells[name] = cell
        return cell


def size(value):
    return f"{value:g}u"


def shapes(cell, layer):
    """Distinct bounding boxes of a cell's shapes on one layer, left to right."""
    found = {tuple(round(v, 4) for corner in p.bounding_box() for v in corner)
             for p in cell.polygons if (p.layer, p.datatype) == layer}
    return sorted(found)


# Slots: one device with its gate wiring and pins, drawn with the channel above and the rail
# below. Pins end on Metal2 in a PMOS row and on Metal4 in an NMOS row.

class Slot:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.pins = []          # (net, x, y)
        self.straps = []        # Metal1 from the rail up to y, over x0..x1: (x0, x1, y)
        self.taps = []          # Metal2 pins on the rail side, for a net on a bus: (net, x, y)

    @property
    def bounds(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return x0, y0, x1, y1


def gate_contact(slot, x, y, net, top):
    square(slot.cell, CONT, x, y, 0.16)
    box(slot.cell, METAL[1], x - 0.15, y - 0.155, x + 0.15, y + 0.155)
    via_stack(slot.cell, x, y, top)
    slot.pins.append((net, snap(x), snap(y)))


def bus_tap(slot, net, x, y):
    """A Metal2 pin on the rail side of a Metal1 shape whose net runs on a bus."""
    square(slot.cell, VIA[1], x, y, VIA_SIZE)
    box(slot.cell, METAL[2], x - WIRE / 2, y - 0.145, x + WIRE / 2, y + 0.145)
    slot.taps.append((net, snap(x), snap(y)))


def mos_slot(kit, name, model, w, l, fingers, columns, gate, rail, top, dummy=False):
    """A transistor whose diffusion columns carry the nets in columns (None: inner node of a stack)."""
    slot = Slot(name)
    device = kit.cell(model, w=size(w), l=size(l), ng=str(fingers))
    slot.cell.add(gdstk.Reference(device))
    activ = shapes(device, ACTIV)
    bottom, top_edge = min(a[1] for a in activ), max(a[3] for a in activ)
    strips = shapes(device, METAL[1])
    centres = sorted({round((s[0] + s[2]) / 2, 4) for s in strips})
    spans = {x: (min(s[1] for s in strips if abs((s[0] + s[2]) / 2 - x) < 1e-3),
                 max(s[3] for s in strips if abs((s[0] + s[2]) / 2 - x) < 1e-3)) for x in centres}
    poly = shapes(device, GATPOLY)
    assert len(centres) == fingers + 1 == len(columns) and len(poly) == fingers, name

    if dummy:
        # gate, source and drain all on the rail, from below
        x = (poly[0][0] + poly[0][2]) / 2
        box(slot.cell, GATPOLY, min(poly[0][0], x - 0.15), bottom - 0.40, max(poly[-1][2], x + 0.15), bottom - 0.10)
        square(slot.cell, CONT, x, bottom - 0.25, 0.16)
        box(slot.cell, METAL[1], centres[0] - 0.08, bottom - 0.45, centres[-1] + 0.08, bottom + 0.05)
        slot.straps.append((centres[0] - 0.08, centres[-1] + 0.08, bottom - 0.40))
        return slot

    for x, net in zip(centres, columns):
        low, high = spans[x]
        if net == rail:
            slot.straps.append((x - 0.08, x + 0.08, low + 0.05))
            continue
        if net in BUSES:
            y = low + 0.15
            box(slot.cell, METAL[1], x - 0.105, y - 0.305, x + 0.105, y + 0.145)
            bus_tap(slot, net, x, y)
            continue
        y = high - 0.15
        box(slot.cell, METAL[1], x - 0.105, y - 0.145, x + 0.105, y + 0.305)
        if net is not None:
            via_stack(slot.cell, x, y, top)
            slot.pins.append((net, snap(x), snap(y)))

    # gate bar above the diffusion, contacted where a pin fits between the columns
    fits = [(p[0] + p[2]) / 2 for p in poly if min(abs((p[0] + p[2]) / 2 - c) for c in centres) >= PIN_PITCH]
    xg = fits[0] if fits else centres[-1] + GATE_TAB
    yg = top_edge + 0.25
    for p in poly:
        box(slot.cell, GATPOLY, p[0], p[3] - 0.01, p[2], yg)
    box(slot.cell, GATPOLY, min(poly[0][0], xg - 0.15), yg - 0.15, max(poly[-1][2], xg + 0.15), yg + 0.15)
    gate_contact(slot, xg, yg, gate, top)
    return slot


def turned_slot(kit, name, model, w, l, drain, gate, source, rail, top):
    """A wide single-finger transistor on its side: source along the rail, drain above, gate at the right."""
    slot = Slot(name)
    device = kit.cell(model, w=size(w), l=size(l), ng="1")
    slot.cell.add(gdstk.Reference(device, (w, 0), rotation=pi / 2))
    centres = sorted({round((s[0] + s[2]) / 2, 4) for s in shapes(device, METAL[1])})
    low, high = centres[0], centres[-1]
    poly = shapes(device, GATPOLY)[0]
    assert source == rail and drain != rail, name

    slot.straps.append((0, w, low + 0.05))
    x = 0.3
    box(slot.cell, METAL[1], x - 0.145, high - 0.105, x + 0.145, high + 0.105)
    via_stack(slot.cell, x, high, top)
    slot.pins.append((drain, snap(x), snap(high)))

    y = (poly[0] + poly[2]) / 2
    box(slot.cell, GATPOLY, w + 0.17, y - 0.15, w + 0.57, y + 0.15)
    if gate in BUSES:
        square(slot.cell, CONT, w + 0.40, y, 0.16)
        box(slot.cell, METAL[1], w + 0.25, y - 0.155, w + 0.55, y + 0.155)
        bus_tap(slot, gate, w + 0.40, y)
    else:
        gate_contact(slot, w + 0.40, y, gate, top)
    return slot


def cap_slot(kit, name, side, top_net, bottom_net):
    """A MIM capacitor whose plates end on Metal4 pins above it, or for a bus net on a tap below it."""
    slot = Slot(name)
    slot.cell.add(gdstk.Reference(kit.cell("cmim", w=size(side), l=size(side)), (0.6, 0.6)))
    height = side + 1.2
    centre = snap(0.6 + side / 2)

    # bottom plate: Metal5 tab at the left
    box(slot.cell, METAL[5], 0, height - 0.1, 0.4, height + 0.6)
    square(slot.cell, VIA[4], 0.2, height + 0.3, VIA_SIZE)
    box(slot.cell, METAL[4], 0.1, height + 0.3 - 0.145, 0.3, height + 0.3 + 0.145)
    slot.pins.append((bottom_net, 0.2, snap(height + 0.3)))

    # top plate: TopMetal1 to a via onto a Metal5 island, above the cap or, for a net on a bus,
    # below it and on down to Metal2
    y = snap(height + 0.6 + 0.82) if top_net not in BUSES else -1.42
    box(slot.cell, TOPMETAL1, centre - 0.82, min(centre, y) - 0.82, centre + 0.82, max(centre, y) + 0.82)
    square(slot.cell, TOPVIA1, centre, y, 0.42)
    square(slot.cell, METAL[5], centre, y, 0.62)
    square(slot.cell, VIA[4], centre, y, VIA_SIZE)
    if top_net in BUSES:
        for level in (3, 2):
            box(slot.cell, METAL[level + 1], centre - WIRE / 2, y - 0.375, centre + WIRE / 2, y + 0.375)
            square(slot.cell, VIA[level], centre, y, VIA_SIZE)
        box(slot.cell, METAL[2], centre - WIRE / 2, y - 0.145, centre + WIRE / 2, y + 0.145)
        slot.taps.append((top_net, centre, y))
    else:
        box(slot.cell, METAL[4], centre - 0.1, y - 0.145, centre + 0.1, y + 0.145)
        slot.pins.append((top_net, centre, y))
    return slot


def contacts(cell, x0, y0, x1, y1):
    """A line of contacts along the longer side of a box, centred."""
    horizontal = x1 - x0 >= y1 - y0
    start, stop = (x0, x1) if horizontal else (y0, y1)
    middle = (y0 + y1) / 2 if horizontal else (x0 + x1) / 2
    count = int((stop - start - 0.16) / 0.4) + 1
    first = snap((start + stop - (count - 1) * 0.4) / 2)
    for k in range(count):
        t = first + k * 0.4
        square(cell, CONT, *((t, middle) if horizontal else (middle, t)), 0.16)


def ring(slot):
    """A contacted p+ ring around the slot's device, strapped to the rail."""
    x0, y0, x1, y1 = slot.bounds
    inner = (x0 - RING_MARGIN, y0 - RING_MARGIN, x1 + RING_MARGIN, y1 + RING_MARGIN)
    outer = (inner[0] - RING_WIDTH, inner[1] - RING_WIDTH, inner[2] + RING_WIDTH, inner[3] + RING_WIDTH)
    sides = [(outer[0], outer[1], inner[0], outer[3]), (inner[2], outer[1], outer[2], outer[3]),
             (outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3])]
    for n, (a, b, c, d) in enumerate(sides):
        box(slot.cell, ACTIV, a, b, c, d)
        box(slot.cell, PSD, a - 0.03, b - 0.03, c + 0.03, d + 0.03)
        if n < 2:
            middle = (a + c) / 2
            box(slot.cell, METAL[1], middle - 0.15, b + 0.1, middle + 0.15, d - 0.1)
            contacts(slot.cell, a, inner[1] + 0.2, c, inner[3] - 0.2)
            slot.straps.append((middle - 0.15, middle + 0.15, b + 0.2))
        else:
            middle = (b + d) / 2
            box(slot.cell, METAL[1], a + 0.1, middle - 0.15, c - 0.1, middle + 0.15)
            contacts(slot.cell, a + 0.1, b, c - 0.1, d)
    return slot


# tiles

DEVICE = {d[0]: d for d in DEVICES}


def slot(kit, entry, rail, top):
    if isinstance(entry, str):
        name, model, w, l, fingers, drain, gate, source = DEVICE[entry]
        if model == "cmim":
            return cap_slot(kit, name, snap(w), drain, gate)
        if fingers == 1:
            columns = [source, drain]
        else:
            columns = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
        return mos_slot(kit, name, model, w, l, fingers, columns, gate, rail, top)
    kind, *names = entry
    if kind == "ring":
        return ring(slot(kit, names[0], rail, top))
    if kind == "turn":
        name, model, w, l, fingers, drain, gate, source = DEVICE[names[0]]
        assert fingers == 1, name
        return turned_slot(kit, name, model, w, l, drain, gate, source, rail, top)
    if kind == "dummy":
        name, model, w, l, fingers, *_ = DEVICE[names[0]]
        return mos_slot(kit, "dummy_" + name, model, w / fingers, l, 1, [rail, rail], rail, rail, top, True)
    if kind == "finger":
        name, model, w, l, fingers, drain, gate, source = DEVICE[names[0]]
        return mos_slot(kit, f"{name}_{names[1]}", model, w / fingers, l, 1, [source, drain], gate, rail, top)
    if kind == "stack":
        chain = [DEVICE[n] for n in names]
        for upper, lower in zip(chain, chain[1:]):
            assert upper[7] == lower[5] and upper[6] == lower[6] and upper[1:5] == lower[1:5], names
        name, model, w, l, _, drain, gate, _ = chain[0]
        columns = [drain] + [None] * (len(chain) - 1) + [chain[-1][7]]
        return mos_slot(kit, "stack_" + name, model, w * len(chain), l, len(chain), columns, gate, rail, top)
    raise ValueError(entry)


def names(entry):
    """The schematic devices that an entry draws."""
    if isinstance(entry, str):
        return [entry]
    kind, *rest = entry
    if kind == "dummy":
        return []
    if kind == "finger":
        return [rest[0]] if rest[1] == 0 else []
    return [n for each in rest for n in names(each)]


def place(row, start):
    """Slot origins along a row, left to right."""
    x, found = start, []
    for n, s in enumerate(row):
        x0, _, x1, _ = s.bounds
        cap = "XC" in s.cell.name or (n and "XC" in row[n - 1].cell.name)
        offset = snap(x - x0 + ((CAP_GAP if cap else SLOT_GAP) if n else 0))
        found.append(offset)
        x = offset + x1
    return found, x


def quiet(net):
    return net in ("vdd", "vss", "vref") or net.startswith("vb_")


def assign_tracks(intervals, sides):
    """Tracks for the nets' spans. A net whose pins are all in the NMOS row prefers the lowest
    free track, one with PMOS pins only the highest, and the rest the middle, which keeps the
    verticals short. Only quiet nets may lie beside an isolated one."""
    spans = {}
    for net, xs in intervals.items():
        lo, hi = min(xs) - 0.3, max(xs) + 0.3
        spans[net] = (snap(lo), snap(max(hi, lo + 1.0)))
    order = sorted(spans, key=lambda n: (n not in ISOLATED, spans[n][0] - spans[n][1], n))
    count = 1
    while True:
        taken, assigned = {}, {}

        def busy(k, lo, hi, loud_only=False, isolated_only=False, slow_only=False):
            for a, b, other in taken.get(k, []):
                if a < hi + 0.5 and lo < b + 0.5:
                    if loud_only and quiet(other):
                        continue
                    if isolated_only and other not in ISOLATED:
                        continue
                    if slow_only and other not in SLOW:
                        continue
                    return True
            return False

        for net in order:
            lo, hi = spans[net]
            share = sides[net].count("p") / len(sides[net])
            choices = sorted(range(count), key=lambda k: (abs(k - share * (count - 1)), k))
            for k in choices:
                beside = (k - 1, k + 1)
                if busy(k, lo, hi):
                    continue
                if net in ISOLATED and any(busy(b, lo, hi, loud_only=True) for b in beside):
                    continue
                if not quiet(net) and any(busy(b, lo, hi, isolated_only=True) for b in beside):
                    continue
                far = [b for d in range(1, SLOW_DISTANCE + 1) for b in (k - d, k + d)]
                if net in SLOW and any(busy(b, lo, hi, loud_only=True) for b in far):
                    continue
                if not quiet(net) and any(busy(b, lo, hi, slow_only=True) for b in far):
                    continue
                taken.setdefault(k, []).append((lo, hi, net))
                assigned[net] = (k, lo, hi)
                break
            else:
                break
        if len(assigned) == len(order):
            return assigned, count
        count += 1


def tile(kit, name, nmos_entries, pmos_entries, margin, shared, vdd_rail=True):
    """One row pair. Returns its cell, the bottom of its vdd rail, its width and its labels."""
    cell = gdstk.Cell(name)
    nmos = [slot(kit, e, "vss", 4) for e in nmos_entries]
    pmos = [slot(kit, e, "vdd", 2) for e in pmos_entries]
    for k, each in enumerate(nmos + pmos):
        each.cell.name = f"{name}{k}_{each.cell.name}"

    # straps at the left end, in the order of margin
    taps = {net for each in nmos + pmos for net, _, _ in each.taps}
    strap = {net: snap(0.3 + k * MARGIN_PITCH) for k, net in enumerate(margin)}
    start = max(strap.values()) + 1.2
    nx, n_end = place(nmos, start)
    px, p_end = place(pmos, start)
    right = max(n_end, p_end) + 1.0

    # Each row hangs from its edge of the channel, so that the pins lie along the channel and the
    # straps to the rail take up the difference in height.
    n_top = RAIL_HEIGHT + RAIL_GAP + max(s.bounds[3] - s.bounds[1] for s in nmos)
    ny = [snap(n_top - s.bounds[3]) for s in nmos]
    npins = [(net, x + a, y + b) for s, x, y in zip(nmos, nx, ny) for net, a, b in s.pins]
    ppins = [(net, x + a, s.bounds[3] - b) for s, x in zip(pmos, px) for net, a, b in s.pins]

    intervals, sides = {}, {}
    for pins, side in ((npins, "n"), (ppins, "p")):
        for net, x, _ in pins:
            intervals.setdefault(net, []).append(x)
            sides.setdefault(net, []).append(side)
    for net, x in strap.items():
        if net not in taps and (net in intervals or net in shared):
            intervals.setdefault(net, []).append(x)
            sides.setdefault(net, []).append("n" if net == "vss" else "p")
    assigned, count = assign_tracks(intervals, sides)
    track_y = {net: snap(n_top + 0.6 + k * TRACK_PITCH) for net, (k, _, _) in assigned.items()}
    p_bottom = snap(n_top + 0.6 + (count - 1) * TRACK_PITCH + 0.6)
    py = [snap(p_bottom + s.bounds[3]) for s in pmos]
    vdd_y = snap(p_bottom + max(s.bounds[3] - s.bounds[1] for s in pmos) + RAIL_GAP)
    ppins = [(net, x, p_bottom + y) for net, x, y in ppins]

    # rows
    for s, x, y in zip(nmos, nx, ny):
        cell.add(gdstk.Reference(s.cell, (x, y)))
        for a, c, b in s.straps:
            box(cell, METAL[1], x + a, RAIL_HEIGHT - 0.1, x + c, y + b)
    for s, x, y in zip(pmos, px, py):
        cell.add(gdstk.Reference(s.cell, (x, y), x_reflection=True))
        for a, c, b in s.straps:
            box(cell, METAL[1], x + a, y - b, x + c, vdd_y + 0.1)

    # tracks and the pins' verticals
    labels = []
    for net, (k, lo, hi) in assigned.items():
        y = track_y[net]
        box(cell, METAL[3], lo, y - WIRE / 2, hi, y + WIRE / 2)
        labels.append((net, TEXT[3], snap(lo + 0.15), y))
    for net, x, y in npins:
        box(cell, METAL[4], x - WIRE / 2, y - 0.145, x + WIRE / 2, track_y[net] + 0.145)
        square(cell, VIA[3], x, track_y[net], VIA_SIZE)
    for net, x, y in ppins:
        box(cell, METAL[2], x - WIRE / 2, track_y[net] - 0.145, x + WIRE / 2, y + 0.145)
        square(cell, VIA[2], x, track_y[net], VIA_SIZE)

    # rails and well
    cell.add(gdstk.Reference(kit.cell("ptap1", w=size(snap(right - 0.2)), l=size(RAIL_HEIGHT)), (0.1, 0)))
    box(cell, METAL[1], 0, 0, right, RAIL_HEIGHT)
    labels.append(("vss", TEXT[1], 0.2, RAIL_HEIGHT / 2))
    if vdd_rail:
        cell.add(gdstk.Reference(kit.cell("ntap1", w=size(snap(right - 0.6)), l=size(RAIL_HEIGHT)), (0.3, vdd_y)))
        box(cell, METAL[1], 0, vdd_y, right, vdd_y + RAIL_HEIGHT)
        labels.append(("vdd", TEXT[1], 0.2, vdd_y + RAIL_HEIGHT / 2))
    box(cell, NWELL, start - 0.6, p_bottom, right - 0.3, vdd_y + RAIL_HEIGHT)

    # Buses on Metal2 beside the rails, joined at the left end. Straps on Metal4: vdd from its
    # track to its rail; vss and the shared nets through the tile's whole height, so that they
    # meet the other tile's at the vdd rail.
    low_bus = snap(min(y + s.bounds[1] for s, y in zip(nmos, ny)) - 0.45)
    high_bus = snap(max(y - s.bounds[1] for s, y in zip(pmos, py)) + 0.45)
    for net in taps:
        lows = [(x + a, y + b) for s, x, y in zip(nmos, nx, ny) for n, a, b in s.taps if n == net]
        highs = [(x + a, y - b) for s, x, y in zip(pmos, px, py) for n, a, b in s.taps if n == net]
        for bus, found in ((low_bus, lows), (high_bus, highs)):
            if found:
                box(cell, METAL[2], strap[net] - WIRE / 2, bus - WIRE / 2, max(x for x, _ in found) + 0.1, bus + WIRE / 2)
            for x, y in found:
                box(cell, METAL[2], x - WIRE / 2, min(y, bus) - 0.1, x + WIRE / 2, max(y, bus) + 0.1)
        box(cell, METAL[2], strap[net] - WIRE / 2, low_bus - 0.1, strap[net] + WIRE / 2, high_bus + 0.1)
        labels.append((net, TEXT[2], strap[net], snap((low_bus + high_bus) / 2)))
    x = strap["vdd"]
    if "vdd" in track_y:
        box(cell, METAL[4], x - WIRE / 2, track_y["vdd"] - 0.145, x + WIRE / 2, vdd_y + 0.5 + 0.145)
        square(cell, VIA[3], x, track_y["vdd"], VIA_SIZE)
        via_stack(cell, x, vdd_y + 0.5, 4)
    x = strap["vss"]
    box(cell, METAL[4], x - WIRE / 2, 0.5 - 0.145, x + WIRE / 2, vdd_y + RAIL_HEIGHT / 2)
    via_stack(cell, x, 0.5, 4)
    if "vss" in track_y:
        square(cell, VIA[3], x, track_y["vss"], VIA_SIZE)
    for net in shared:
        x = strap[net]
        box(cell, METAL[4], x - WIRE / 2, track_y[net] - 0.145, x + WIRE / 2, vdd_y + RAIL_HEIGHT / 2)
        square(cell, VIA[3], x, track_y[net], VIA_SIZE)
    return cell, vdd_y, right, labels


def build(kit):
    drawn = [n for pair in TILES for row in pair for e in row for n in names(e)]
    assert sorted(drawn) == sorted(DEVICE), set(drawn) ^ set(DEVICE)
    fingers = [e[1:] for pair in TILES for row in pair for e in row if e[0] == "finger"]
    for name in {n for n, _ in fingers}:
        assert sorted(k for n, k in fingers if n == name) == list(range(DEVICE[name][4])), name

    nets = []
    for nmos_entries, pmos_entries in TILES:
        nets.append({net for e in nmos_entries + pmos_entries for n in names(e) for net in DEVICE[n][5:] if net})
    shared = sorted((nets[0] & nets[1]) - {"vdd", "vss"})

    margin = list(BUSES) + ["vdd", "vss"] + shared
    analog, analog_vdd, analog_width, analog_labels = tile(kit, "analog", *TILES[0], margin, shared)
    control, control_vdd, control_width, control_labels = tile(kit, "control", *TILES[1], margin, shared,
                                                               vdd_rail=False)
    top = gdstk.Cell("core")
    top.add(gdstk.Reference(analog))
    shift = analog_vdd + control_vdd + RAIL_HEIGHT
    top.add(gdstk.Reference(control, (0, shift), x_reflection=True))

    # port labels, in the top cell
    found = set()
    for labels, mirror in ((analog_labels, False), (control_labels, True)):
        for net, layer, x, y in labels:
            if net in PORTS and net not in found:
                found.add(net)
                top.add(gdstk.Label(net, (x, snap(shift - y) if mirror else y), layer=layer[0], texttype=layer[1]))
    assert found == set(PORTS), set(PORTS) - found
    return top


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "core.gds"))
    parser.add_argument("--pcells", default=str(ROOT / "build" / "gds" / "pcells"))
    args = parser.parse_args()
    library = gdstk.Library("thalpix", unit=1e-6, precision=1e-9)
    top = build(Kit(library, Path(args.pcells)))
    for cell in top.dependencies(True):
        if cell not in library.cells:
            library.add(cell)
    library.add(top)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"core: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    sys.exit(main())
