import itertools
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

# LAYERS
POLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0)]
M1, M2, M3, M4, M5 = METALS
TOP_VIA = (125, 0)
TOP_METAL = (126, 0)
M4_TEXT = (50, 25)

# DEVICES
# Nets are in the schematic's order (MOS: drain gate source bulk, rppd: ends, cap_cmim: top plate first).
# Each row is filled from the left in table order: "lower" lies under the bus, "upper" over it.
SWITCHES = [
    ("xm_in_p_n", "nmosHV", "8u 0.45u 1", "inp phi2s top_p vss", "lower"),
    ("xm_in_n_n", "nmosHV", "8u 0.45u 1", "inn phi2s top_n vss", "lower"),
    ("xm_fb_p_n", "nmosHV", "8u 0.45u 1", "resp phi2f top_p vss", "lower"),
    ("xm_fb_n_n", "nmosHV", "8u 0.45u 1", "resn phi2f top_n vss", "lower"),
    ("xm_fa_p_n", "nmosHV", "8u 0.45u 1", "outp phi1 top_p vss", "lower"),
    ("xm_fa_n_n", "nmosHV", "8u 0.45u 1", "outn phi1 top_n vss", "lower"),
    ("xm_az_p_n", "nmosHV", "2u 0.45u 1", "outp phi2e bottom_p vss", "lower"),
    ("xm_az_n_n", "nmosHV", "2u 0.45u 1", "outn phi2e bottom_n vss", "lower"),
    ("xm_pc_p_n", "nmosHV", "4u 0.45u 1", "vcm phic bottom_p vss", "lower"),
    ("xm_pc_n_n", "nmosHV", "4u 0.45u 1", "vcm phic bottom_n vss", "lower"),
    ("xm_pk_p_n", "nmosHV", "2u 0.45u 1", "vcm park outp vss", "lower"),
    ("xm_pk_n_n", "nmosHV", "2u 0.45u 1", "vcm park outn vss", "lower"),
    ("xm_in_p_p", "pmosHV", "16u 0.45u 1", "inp phi2s_b top_p vdd", "upper"),
    ("xm_in_n_p", "pmosHV", "16u 0.45u 1", "inn phi2s_b top_n vdd", "upper"),
    ("xm_fb_p_p", "pmosHV", "16u 0.45u 1", "resp phi2f_b top_p vdd", "upper"),
    ("xm_fb_n_p", "pmosHV", "16u 0.45u 1", "resn phi2f_b top_n vdd", "upper"),
    ("xm_fa_p_p", "pmosHV", "16u 0.45u 1", "outp phi1_b top_p vdd", "upper"),
    ("xm_fa_n_p", "pmosHV", "16u 0.45u 1", "outn phi1_b top_n vdd", "upper"),
    ("xm_az_p_p", "pmosHV", "4u 0.45u 1", "outp phi2e_b bottom_p vdd", "upper"),
    ("xm_az_n_p", "pmosHV", "4u 0.45u 1", "outn phi2e_b bottom_n vdd", "upper"),
    ("xm_pc_p_p", "pmosHV", "8u 0.45u 1", "vcm phic_b bottom_p vdd", "upper"),
    ("xm_pc_n_p", "pmosHV", "8u 0.45u 1", "vcm phic_b bottom_n vdd", "upper"),
    ("xm_pk_p_p", "pmosHV", "4u 0.45u 1", "vcm park_b outp vdd", "upper"),
    ("xm_pk_n_p", "pmosHV", "4u 0.45u 1", "vcm park_b outn vdd", "upper"),
]

# OTA, with xota's nets: inp is bottom_n and inn is bottom_p.
OTA = [
    ("xmpref", "pmosHV", "28u 4.2u 2", "pref iref vdd vdd", "upper"),
    ("xmprefc", "pmosHV", "24u 0.45u 2", "iref vbpc pref vdd", "upper"),
    ("xmpbn", "pmosHV", "14u 4.2u 1", "pbn iref vdd vdd", "upper"),
    ("xmpbnc", "pmosHV", "12u 0.45u 1", "vbn vbpc pbn vdd", "upper"),
    ("xmpbc", "pmosHV", "14u 4.2u 1", "vbnc iref vdd vdd", "upper"),
    ("xmpbs", "pmosHV", "7u 4.2u 1", "vbs iref vdd vdd", "upper"),
    ("xmpbp", "pmosHV", "1u 2u 1", "vbpc vbpc vdd vdd", "upper"),
    ("xm3", "pmosHV", "126u 4.2u 6", "fp iref vdd vdd", "upper"),
    ("xm4", "pmosHV", "126u 4.2u 6", "fn iref vdd vdd", "upper"),
    ("xm5", "pmosHV", "24u 0.45u 4", "o1p vbpc fp vdd", "upper"),
    ("xm6", "pmosHV", "24u 0.45u 4", "o1n vbpc fn vdd", "upper"),
    ("xm13", "pmosHV", "90u 3u 6", "outp iref vdd vdd", "upper"),
    ("xm14", "pmosHV", "90u 3u 6", "outn iref vdd vdd", "upper"),
    ("xmrpo_p", "pmosHV", "2u 0.45u 1", "outp phi1_b refreshp_out vdd", "upper"),
    ("xmrno_p", "pmosHV", "2u 0.45u 1", "outn phi1_b refreshn_out vdd", "upper"),
    ("xmrps_p", "pmosHV", "2u 0.45u 1", "cmsense phi1_b refreshp_sense vdd", "upper"),
    ("xmrns_p", "pmosHV", "2u 0.45u 1", "cmsense phi1_b refreshn_sense vdd", "upper"),
    ("xmcpo_p", "pmosHV", "2u 0.45u 1", "vcm phi2_b refreshp_out vdd", "upper"),
    ("xmcno_p", "pmosHV", "2u 0.45u 1", "vcm phi2_b refreshn_out vdd", "upper"),
    ("xmcps_p", "pmosHV", "2u 0.45u 1", "vcm phi2_b refreshp_sense vdd", "upper"),
    ("xmcns_p", "pmosHV", "2u 0.45u 1", "vcm phi2_b refreshn_sense vdd", "upper"),
    ("xmnbnc", "nmosHV", "7u 0.9u 1", "vbn vbnc nbn vss", "lower"),
    ("xmnbn", "nmosHV", "14u 5.6u 1", "nbn vbn vss vss", "lower"),
    ("xmnbc", "nmosHV", "0.8u 2u 1", "vbnc vbnc vss vss", "lower"),
    ("xmnbs", "nmosHV", "7u 5.6u 1", "vbs vbs vss vss", "lower"),
    ("xmnbp", "nmosHV", "7u 5.6u 1", "vbpc vbs vss vss", "lower"),
    ("xm1", "nmosHV", "110u 1.25u 10", "fp bottom_n tail vss", "lower"),
    ("xm2", "nmosHV", "110u 1.25u 10", "fn bottom_p tail vss", "lower"),
    ("xm1a", "nmosHV", "40u 1u 4", "fp vbnc tail vss", "lower"),
    ("xm2a", "nmosHV", "40u 1u 4", "fn vbnc tail vss", "lower"),
    ("xm0c", "nmosHV", "42u 0.9u 4", "tail vbnc tailc vss", "lower"),
    ("xm0", "nmosHV", "84u 5.6u 6", "tailc vbn vss vss", "lower"),
    ("xm7", "nmosHV", "14u 0.9u 2", "o1p vbnc sp vss", "lower"),
    ("xm8", "nmosHV", "14u 0.9u 2", "o1n vbnc sn vss", "lower"),
    ("xm9", "nmosHV", "70u 5.6u 5", "sp vbn vss vss", "lower"),
    ("xm10", "nmosHV", "70u 5.6u 5", "sn vbn vss vss", "lower"),
    ("xm11", "nmosHV", "24u 0.45u 4", "outp o1p vss vss", "lower"),
    ("xm12", "nmosHV", "24u 0.45u 4", "outn o1n vss vss", "lower"),
    ("xmcs1", "nmosHV", "20u 2u 1", "vdd cmgate ctail vss", "lower"),
    ("xmcs2", "nmosHV", "20u 2u 1", "vdd cmgate ctail vss", "lower"),
    ("xmcr1", "nmosHV", "40u 4u 2", "fp vcm ctail vss", "lower"),
    ("xmcr2", "nmosHV", "40u 4u 2", "fn vcm ctail vss", "lower"),
    ("xmctc", "nmosHV", "28u 0.9u 4", "ctail vbnc ctailc vss", "lower"),
    ("xmct", "nmosHV", "56u 5.6u 4", "ctailc vbn vss vss", "lower"),
    ("xmrpo_n", "nmosHV", "1u 0.45u 1", "outp phi1 refreshp_out vss", "lower"),
    ("xmrno_n", "nmosHV", "1u 0.45u 1", "outn phi1 refreshn_out vss", "lower"),
    ("xmrps_n", "nmosHV", "1u 0.45u 1", "cmsense phi1 refreshp_sense vss", "lower"),
    ("xmrns_n", "nmosHV", "1u 0.45u 1", "cmsense phi1 refreshn_sense vss", "lower"),
    ("xmcpo_n", "nmosHV", "1u 0.45u 1", "vcm phi2 refreshp_out vss", "lower"),
    ("xmcno_n", "nmosHV", "1u 0.45u 1", "vcm phi2 refreshn_out vss", "lower"),
    ("xmcps_n", "nmosHV", "1u 0.45u 1", "vcm phi2 refreshp_sense vss", "lower"),
    ("xmcns_n", "nmosHV", "1u 0.45u 1", "vcm phi2 refreshn_sense vss", "lower"),
    ("xmclamp", "pmosHV", "0.5u 2u 1", "cmsense cmsense vcm vcm", "lower"),  # in its own well on vcm
    ("xrzp", "rppd", "1u 21u 0", "o1p zp", "lower"),
    ("xrzn", "rppd", "1u 21u 0", "o1n zn", "lower"),
    ("xrcm", "rppd", "0.5u 1u 0", "cmsense cmgate", "lower"),
    ("xcdbp", "cmim", "14.1u 14.1u", "iref vdd", "lower"),
    ("xcdbn", "cmim", "23.1u 23.1u", "vbn vss", "lower"),
    ("xccp", "cmim", "29.4u 29.4u", "outp zp", "upper"),
    ("xccn", "cmim", "29.4u 29.4u", "outn zn", "upper"),
    ("xcsensep", "cmim", "8.16u 8.16u", "cmsense outp", "upper"),
    ("xcsensen", "cmim", "8.16u 8.16u", "cmsense outn", "upper"),
    ("xcrefreshp", "cmim", "14.1u 14.1u", "refreshp_out refreshp_sense", "upper"),
    ("xcrefreshn", "cmim", "14.1u 14.1u", "refreshn_out refreshn_sense", "upper"),
]

# HOLD ARRAY
# Four rows from the far side to the bus; rows 1 and 2 hold the units, the ring holds shorted dummies.
# Both sides have the centroid at the middle of the array.
HOLD_UNIT = "12.9u"
HOLD_PATTERN = ["DDDDDD", "DPNNPD", "DNPPND", "DDDDDD"]
HOLD_NETS = {"P": ("bottom_p", "top_p"), "N": ("bottom_n", "top_n")}

PORTS = ("vdd vss iref inp inn resp resn outp outn vcm phi1 phi1_b phi2 phi2_b phi2e phi2e_b phic phic_b "
         "park park_b phi2s phi2s_b phi2f phi2f_b").split()

# BUS
# Tracks from the lower row up. Each row's clocks lie next to it, so that no clock stub runs beside a
# stub of the hold capacitors. Every net of a differential pair lies between two grounded tracks: both nets
# of a pair see the same neighbours, and the pair's coupling, which counts twice in differential settling,
# becomes capacitance to ground. The first vss track takes the stubs.
PAIRS = "inp inn resp resn top_p top_n bottom_p bottom_n outp outn fp fn o1p o1n zp zn sp sn".split()
PAIRS += "refreshp_out refreshn_out refreshp_sense refreshn_sense".split()
BUS = ("phi2 phi2s phi2f phi1 phi2e phic park vss".split()
       + [track for net in PAIRS for track in (net, "vss")]
       + "vdd iref vcm pref vbpc pbn vbn vbnc nbn vbs tail tailc cmgate ctail ctailc cmsense".split()
       + "park_b phic_b phi2e_b phi1_b phi2f_b phi2s_b phi2_b".split())

# PITCHES
# Stubs of the lower row use even columns and those of the upper row odd ones, so the two never meet.
COLUMN = 0.8
TRACK = 0.7
CAP_GAP = 2.6  # room for a top plate's TopMetal1 pad between units
MOS_GAP = 1.0


def um(value):
    return float(value.rstrip("u"))


class Cell:
    def __init__(self, library, name):
        self.cell = library.new_cell(name)
        self.terminals = []

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


class Place:
    """Draws in a device's own frame, whose +y faces the bus."""

    def __init__(self, top, row, x, near):
        self.top, self.row, self.x = top, row, x
        self.y = row.line - row.sign * near

    def at(self, x, y):
        return self.x + x, self.y + self.row.sign * y

    def rect(self, layer, x0, y0, x1, y1):
        (a, b), (c, d) = self.at(x0, y0), self.at(x1, y1)
        self.top.rect(layer, min(a, c), min(b, d), max(a, c), max(b, d))

    def device(self, cell, x=0.0, y=0.0):
        self.top.cell.add(gdstk.Reference(cell, self.at(x, y), x_reflection=self.row.sign < 0))

    def stack(self, net, x, y, low, high=2, low_pad=True):
        """Vias between metal indexes low and high at local (x, y), and a terminal on Metal3 for the net."""
        for level in range(low, high + 1):
            if level > low or low_pad:
                self.rect(METALS[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            if level < high:
                self.rect(VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if net:
            self.top.terminals.append((net, *self.at(x, y), self.row))


class Row:
    def __init__(self, sign, line, offset):
        self.sign, self.line, self.offset = sign, line, offset
        self.cursor = 0.0
        self.wells = []

    def column(self, x):
        """First stub column at or right of x."""
        k = math.ceil(round((x - self.offset) / (2 * COLUMN), 6))
        return round(k * 2 * COLUMN + self.offset, 3)


# PCELLS
def pcells(requests, folder):
    spec = folder / "sha_devices.json"
    gds = folder / "sha_devices.gds"
    spec.write_text(json.dumps(requests, indent=1))
    klayout_path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    script = Path(__file__).with_name("pcells.py")
    subprocess.run(["klayout", "-zz", "-rd", f"specfile={spec}", "-rd", f"gdsfile={gds}", "-r", str(script)],
                   check=True, env=dict(os.environ, KLAYOUT_PATH=klayout_path))
    return {cell.name: cell for cell in gdstk.read_gds(str(gds)).cells}


PARAMETERS = {"nmosHV": "w l ng", "pmosHV": "w l ng", "rppd": "w l b", "cmim": "w l", "ptap1": "w l", "ntap1": "w l"}


def request(pcell, sizes):
    values = sizes.split()
    name = "_".join([pcell] + [value.replace(".", "p") for value in values])
    return name, [pcell, dict(zip(PARAMETERS[pcell].split(), values))]


def boxes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


# MOS
def mos(top, row, pcell, cell, tie, nets):
    drain, gate, source, bulk = nets.split()
    activ = max(boxes(cell, (1, 0)), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    width, height = activ[2], activ[3]
    strips = [b for b in boxes(cell, M1) if b[1] <= 0 and b[3] >= height]
    gates = [b for b in boxes(cell, POLY) if b[3] > height]
    sources, drains = strips[0::2], strips[1::2]

    # Every device has a tie on its left and the row ends in one, which keeps all diffusion within 20 um of a
    # tie (LU.b) for fingers of up to 36 um.
    tie_column = row.column(row.cursor + 0.5)
    place = Place(top, row, tie_column + 1.5, height + 0.57)
    place.device(tie, -2.0)
    place.stack(bulk, -1.5, boxes(tie, (1, 0))[0][3] - 0.4, 0)

    # stub columns
    first = row.column(place.x + 0.1) - place.x
    columns = [first + k * 2 * COLUMN for k in range(3)]
    last = row.column(place.x + width - 2 * COLUMN - 0.1) - place.x
    if last > columns[2]:
        columns[1] = columns[0] + 2 * COLUMN * round((last - columns[0]) / (4 * COLUMN))
        columns[2] = last
    s_column, g_column, d_column = columns
    place.device(cell)

    # The PCell leaves the gates apart and the strips unjoined: sources and drains alternate from the left.

    # gate strap
    g_left, g_right = min(g[0] for g in gates), max(g[2] for g in gates)
    for g in gates:
        place.rect(POLY, g[0], height, g[2], height + 0.52)
    place.rect(POLY, g_left, height + 0.22, g_right, height + 0.52)
    for g in gates:
        middle = (g[0] + g[2]) / 2
        place.rect(CONT, middle - 0.08, height + 0.29, middle + 0.08, height + 0.45)
    place.rect(M1, min(g_left, g_column - 0.2), height + 0.22, max(g_right, g_column + 0.2), height + 0.52)
    place.stack(gate, g_column, height + 0.37, 0, low_pad=False)

    # source bar
    for s in sources:
        place.rect(M1, s[0], -0.6, s[2], 0.0)
    place.rect(M1, min(sources[0][0], s_column - 0.2), -0.9, max(sources[-1][2], s_column + 0.2), -0.6)
    place.stack(source, s_column, -0.75, 0, low_pad=False)

    # drain bar
    middle = height / 2
    for d in drains:
        centre = (d[0] + d[2]) / 2
        place.rect(M1, centre - 0.105, middle - 0.145, centre + 0.105, middle + 0.145)
        place.rect(VIAS[0], centre - 0.095, middle - 0.095, centre + 0.095, middle + 0.095)
    d_left, d_right = (drains[0][0] + drains[0][2]) / 2 - 0.2, (drains[-1][0] + drains[-1][2]) / 2 + 0.2
    place.rect(M2, min(d_left, d_column - 0.2), middle - 0.15, max(d_right, d_column + 0.2), middle + 0.15)
    place.stack(drain, d_column, middle, 1, low_pad=False)

    right = place.x + max(width, d_column + 0.2)
    well = bulk if pcell == "pmosHV" else None
    edge = max(height, boxes(tie, (1, 0))[0][3]) + 0.7
    row.wells.append((place.x - 3.0, place.at(0, edge)[1], right + 0.5, place.at(0, -1.3)[1], well))
    row.cursor = right + MOS_GAP


def end_tie(top, row, tie, bulk, well):
    height = boxes(tie, (1, 0))[0][3]
    tie_column = row.column(row.cursor + 0.5)
    place = Place(top, row, tie_column + 1.5, height + 0.57)
    place.device(tie, -2.0)
    place.stack(bulk, -1.5, height - 0.4, 0)
    row.wells.append((place.x - 3.0, place.at(0, height + 0.7)[1], place.x, place.at(0, -1.3)[1], well))
    row.cursor = place.x + MOS_GAP


# RESISTOR
def resistor(top, row, cell, nets):
    pads = boxes(cell, M1)
    body = boxes(cell, (128, 0))
    right = max(b[2] for b in body)
    near = cell.bounding_box()[1][1] + 0.2
    left_column = row.column(row.cursor + 0.2)
    place = Place(top, row, left_column + 1.0, near)
    place.device(cell)
    right_column = row.column(place.x + right + 0.8) - place.x
    for (x0, y0, x1, y1), column, net in zip(pads, (-1.0, right_column), nets.split()):
        y = (y0 + y1) / 2
        place.rect(M1, min(column - 0.2, x0), y - 0.15, max(column + 0.2, x1), y + 0.15)
        place.stack(net, column, y, 0)
    row.cursor = place.x + right_column + 0.2 + MOS_GAP


# CAPACITORS
def unit_terminals(place, x, y, side, plate_column, metal_column, plate_net, metal_net):
    """Top plate through a TopMetal1 pad over the bus side, Metal5 plate through its rim."""
    place.rect(TOP_METAL, x + plate_column - 0.82, y + side - 1.5, x + plate_column + 0.82, y + side + 2.12)
    place.rect(M5, x + plate_column - 0.45, y + side + 0.85, x + plate_column + 0.45, y + side + 1.75)
    cx, cy = x + plate_column, y + side + 1.3
    place.rect(TOP_VIA, cx - 0.21, cy - 0.21, cx + 0.21, cy + 0.21)
    place.stack(plate_net, cx, cy, 2, 4, low_pad=True)
    place.stack(metal_net, x + metal_column, y + side + 0.3, 2, 4)


def capacitor(top, row, cell, nets):
    side = boxes(cell, (36, 0))[0][2]
    place = Place(top, row, row.cursor + 0.6, side + 2.12)
    place.device(cell)
    plate_column = row.column(place.x + 1.0) - place.x
    unit_terminals(place, 0, 0, side, plate_column, plate_column + 2 * COLUMN, *nets.split())
    row.cursor = place.x + side + 0.6 + 1.0


def hold_array(top, row, cell):
    side = um(HOLD_UNIT)
    pitch = side + 1.2 + CAP_GAP
    rows, columns = len(HOLD_PATTERN), len(HOLD_PATTERN[0])
    place = Place(top, row, row.cursor + 0.6, (rows - 1) * pitch + side + 0.6)
    for j, line in enumerate(HOLD_PATTERN):
        for i, kind in enumerate(line):
            x, y = i * pitch, j * pitch
            place.device(cell, x, y)
            if kind == "D":
                continue
            first = row.column(place.x + x + 1.0) - place.x - x
            stubs = [first + k * 2 * COLUMN for k in range(4)]
            plate_column, metal_column = stubs[2 * (j - 1):2 * j]
            unit_terminals(place, x, y, side, plate_column, metal_column, *HOLD_NETS[kind])

    # dummy ring
    # Neighbouring dummies join both plates across the gap through a TopVia1, which shorts every dummy, and
    # the ring is tied to vss at its corner next to the bus.
    ring = [(j, i) for j in range(rows) for i in range(columns) if HOLD_PATTERN[j][i] == "D"]
    for j, i in ring:
        x, y = i * pitch, j * pitch
        if (j, i + 1) in ring:
            middle = y + side / 2
            place.rect(M5, x + side, middle - 1.0, x + pitch, middle + 1.0)
            place.rect(TOP_METAL, x + side - 0.5, middle - 1.0, x + pitch + 0.5, middle + 1.0)
            cx = x + side + 0.6 + CAP_GAP / 2
            place.rect(TOP_VIA, cx - 0.21, middle - 0.21, cx + 0.21, middle + 0.21)
        if (j + 1, i) in ring:
            middle = x + side / 2
            place.rect(M5, middle - 1.0, y + side, middle + 1.0, y + pitch)
            place.rect(TOP_METAL, middle - 1.0, y + side - 0.5, middle + 1.0, y + pitch + 0.5)
            cy = y + side + 0.6 + CAP_GAP / 2
            place.rect(TOP_VIA, middle - 0.21, cy - 0.21, middle + 0.21, cy + 0.21)
    x, y = 0, (rows - 1) * pitch
    column = row.column(place.x + 1.0) - place.x
    place.stack("vss", column, y + side + 0.3, 2, 4)
    row.cursor = place.x + (columns - 1) * pitch + side + 0.6 + 1.0


# WIRES
def wires(top):
    track = {}
    for k, net in enumerate(BUS):
        track.setdefault(net, 0.5 + TRACK * k)
    spans = {net: [] for net in BUS}
    for net, x, y, row in top.terminals:
        y_track = track[net]
        top.rect(M3, x - 0.15, min(y, y_track - 0.15), x + 0.15, max(y, y_track + 0.15))
        top.rect(VIAS[2], x - 0.095, y_track - 0.095, x + 0.095, y_track + 0.095)
        spans[net].append(x)
    for net, xs in spans.items():
        x0, x1 = (min(xs), max(xs)) if xs else (0.0, 2.0)
        x1 = max(x1, x0 + 1.0)
        top.rect(M4, x0 - 0.2, track[net] - 0.15, x1 + 0.2, track[net] + 0.15)
        if net in PORTS:
            top.cell.add(gdstk.Label(net, (x0, track[net]), layer=M4_TEXT[0], texttype=M4_TEXT[1]))

    # shields
    left = min(x for _, x, _, _ in top.terminals) - 2 * COLUMN
    right = max(x for _, x, _, _ in top.terminals) + 0.2
    shields = [0.5 + TRACK * k for k, net in enumerate(BUS) if net == "vss"]
    top.rect(M3, left - 0.15, shields[0] - 0.15, left + 0.15, shields[-1] + 0.15)
    for y in shields:
        top.rect(M4, left - 0.2, y - 0.15, right, y + 0.15)
        top.rect(VIAS[2], left - 0.095, y - 0.095, left + 0.095, y + 0.095)


def main(output):
    folder = output.parent
    folder.mkdir(parents=True, exist_ok=True)
    table = SWITCHES + OTA
    requests = dict(request(pcell, sizes) for _, pcell, sizes, _, _ in table)
    requests.update([request("cmim", f"{HOLD_UNIT} {HOLD_UNIT}")])
    ties = {}
    for name, (pcell, parameters) in list(requests.items()):
        if pcell in ("nmosHV", "pmosHV"):
            # A tie is as long as the fingers beside it, and 1 um at least to hold its via.
            height = max(um(parameters["w"]) / int(parameters["ng"]), 1.0)
            tie, tie_request = request("ptap1" if pcell == "nmosHV" else "ntap1", f"1u {height:g}u")
            requests[tie] = tie_request
            ties[name] = tie
    cells = pcells(requests, folder)

    library = gdstk.Library("sha")
    top = Cell(library, "sha")
    for cell in cells.values():
        library.add(cell)

    # rows
    lower = Row(+1, -0.8, 0.0)
    upper = Row(-1, 0.5 + TRACK * len(BUS) + 0.8, COLUMN)
    hold_array(top, upper, cells[request("cmim", f"{HOLD_UNIT} {HOLD_UNIT}")[0]])
    for row_name, row in (("lower", lower), ("upper", upper)):
        last = None
        for name, pcell, sizes, device_nets, where in table:
            if where != row_name:
                continue
            key = request(pcell, sizes)[0]
            if last and pcell != last[0]:
                end_tie(top, row, *last[1:])
                last = None
            if pcell in ("nmosHV", "pmosHV"):
                mos(top, row, pcell, cells[key], cells[ties[key]], device_nets)
                bulk = device_nets.split()[3]
                last = (pcell, cells[ties[key]], bulk, bulk if pcell == "pmosHV" else None)
            elif pcell == "rppd":
                resistor(top, row, cells[key], device_nets)
            else:
                capacitor(top, row, cells[key], device_nets)
        if last:
            end_tie(top, row, *last[1:])
    wires(top)

    # wells and thick oxide
    for row in (lower, upper):
        bounds = lambda slots: (min(w[0] for w in slots), min(min(w[1], w[3]) for w in slots),
                                max(w[2] for w in slots), max(max(w[1], w[3]) for w in slots))
        top.rect(THICK_OXIDE, *bounds(row.wells))
        for _, group in itertools.groupby(row.wells, key=lambda w: w[4]):
            group = list(group)
            if group[0][4]:
                top.rect(NWELL, *bounds(group))

    library.write_gds(str(output))


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sha.gds"))
