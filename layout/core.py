# Layout of tupix_core (spice/tupix_core.spice), written with gdstk from plain coordinates.
# Usage: core.py PCELLS_GDS OUT_GDS. PCELLS_GDS holds the kit's PMOS PCells (layout/pcells.py, run in
# KLayout); the HBTs are the kit's npn13G2 cell from sg13g2_pr.gds. Units are um.
import os
import sys

import gdstk

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_GDS = os.path.join(PDK, "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

# SG13G2 layers (layer, datatype)
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, V1, M2, V2, M3, V3, M4 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2), M4: (50, 2)}

# HBT array: 4 rows x 6 columns of npn13G2; the inner 2 x 4 are QA (A) and QB (B), ABBA over BAAB, so
# both groups share one centroid (row 1.5, column 2.5) and any linear gradient cancels; the outer ring
# of 16 is dummies, so that every active unit sees the same neighbours.
PATTERN = ["ABBA", "BAAB"]
# Pitch 5.8 x 6.21: the substrate rings (Activ + pSD, 0.5 wide) of neighbouring kit cells coincide, so
# the units share one ring grid, which core.py contacts and ties to VSS: a substrate tie within 3 um of
# every HBT (LU.b asks 20 um).
HPX, HPY = 5.8, 6.21
# PMOS mirror: 5 x 5 units of 4u/4u at pitch 5.6 x 6.0; the inner 3 x 3 are XMU0..XMU8 with the single
# unit (node NI) at the centre and the eight (node N8) around it, common-centroid; the outer 16 are
# dummies with every terminal on VDD.
MPX, MPY = 5.6, 6.0
# Wide lines: every routed wire is 0.36-0.38 um on Metal2-4 (under Mn.e's 0.39 um) and at most 0.26 um on
# Metal1 (under M1.e's 0.3 um). Wide are only the supplies' own shapes: the tap rings (0.8 um Metal1), the
# HBT ring grid (0.3 um Metal1), the dummy HBTs' Metal1 and the kit's emitter pads (1.85 um Metal2); every
# other shape keeps 0.6 um or more from them, where M1.e and Mn.e ask 0.22 and 0.24 um.
TRACK = 0.36
PAD = 0.39          # via landing pads (one 0.19 cut, 0.1 enclosure all round)

lib = gdstk.Library("tupix_core_lib")
top = gdstk.Cell("tupix_core")


def box(layer, x0, y0, x1, y1, cell=None):
    (cell or top).add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))


def hline(layer, x0, x1, y, w=TRACK):
    box(layer, x0, y - w / 2, x1, y + w / 2)


def vline(layer, x, y0, y1, w=TRACK):
    box(layer, x - w / 2, y0, x + w / 2, y1)


def via(cut, lower, upper, x, y):
    box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(lower, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    box(upper, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


STACK = [(V1, M1, M2), (V2, M2, M3), (V3, M3, M4)]


def stack(x, y, frm, to):
    """Vias from metal level frm to level to (1 = Metal1) at one point."""
    for cut, lo, hi in STACK[frm - 1:to - 1]:
        via(cut, lo, hi, x, y)


def conts(x0, x1, y, pitch=0.38):
    """A row of 0.16 um contacts centred on y between x0 and x1 (0.22 um apart, above Cnt.b1)."""
    n = int((x1 - x0 - 0.16) / pitch) + 1
    start = (x0 + x1) / 2 - (n - 1) * pitch / 2
    for i in range(n):
        box(CONT, start + i * pitch - 0.08, y - 0.08, start + i * pitch + 0.08, y + 0.08)


def conts_v(x, y0, y1, pitch=0.38):
    n = int((y1 - y0 - 0.16) / pitch) + 1
    start = (y0 + y1) / 2 - (n - 1) * pitch / 2
    for i in range(n):
        box(CONT, x - 0.08, start + i * pitch - 0.08, x + 0.08, start + i * pitch + 0.08)


def tap(x0, y0, x1, y1, p_type):
    """Substrate tie (p_type, pSD) or n-well tie: Activ, a contact row along its length, Metal1."""
    box(ACTIV, x0, y0, x1, y1)
    if p_type:
        box(PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    if x1 - x0 >= y1 - y0:
        conts(x0 + 0.07, x1 - 0.07, (y0 + y1) / 2)
    else:
        conts_v((x0 + x1) / 2, y0 + 0.07, y1 - 0.07)
    box(M1, x0, y0, x1, y1)


def ring_tap(x0, y0, x1, y1, w, p_type):
    tap(x0, y0, x1, y0 + w, p_type)
    tap(x0, y1 - w, x1, y1, p_type)
    tap(x0, y0 + w, x0 + w, y1 - w, p_type)
    tap(x1 - w, y0 + w, x1, y1 - w, p_type)


def label(layer, text, x, y):
    """A port: pin rectangle and its text on the metal's pin datatype, in the top cell."""
    pl = PIN[layer]
    box(pl, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    top.add(gdstk.Label(text, (x, y), layer=pl[0], texttype=pl[1]))


# ---- cells ----
pcell_lib = gdstk.read_gds(sys.argv[1])
kit = gdstk.read_gds(KIT_GDS)
npn = kit["npn13G2"]      # the kit's own npn13G2 (Nx = 1); Magic's npn generator gives GDS the deck refuses
for c in [npn] + npn.dependencies(True):
    lib.add(c)
pc = {c.name: c for c in pcell_lib.cells}
for c in pc.values():
    lib.add(c)
lib.add(top)

# Floor plan: the HBT array at the bottom, the mirror above it, the switches at the mirror's right, so
# that NI and N8 (the mirror's drains) stay short and the HBT nodes run on two Metal4 buses to the
# switches' drains; a substrate tie ring closes the block.

# ===================== HBT array (origin: centre of unit row 0, column 0) =====================
HX0, HY0 = 0.0, 0.0
HCOLS, HROWS = 6, 4
# local M3 tracks of an active row (above the emitter line, clear of its 0.38 um Metal2 line)
HTRACK = {"A": 1.7, "B": 2.5}


def hbt_centre(r, c):
    return HX0 + c * HPX, HY0 + r * HPY


for r in range(HROWS):
    for c in range(HCOLS):
        cx, cy = hbt_centre(r, c)
        top.add(gdstk.Reference(npn, (cx, cy)))
        active = 1 <= r <= 2 and 1 <= c <= 4
        if not active:
            # dummy: collector, base and emitter strips joined on Metal1 -> all on the VSS emitter line
            box(M1, cx - 0.975, cy - 1.26, cx + 0.975, cy + 1.26)
            continue
        side = PATTERN[r - 1][c - 1]
        ty = cy + HTRACK[side]
        # diode: base (bottom strip) and collector (top strip) joined by a Metal1 riser at the left,
        # 0.3 um clear of the emitter's Metal1; the riser climbs to its group's Metal3 track
        box(M1, cx - 0.925, cy - 1.26, cx - 0.665, ty)
        stack(cx - 0.795, ty, 1, 3)

# ring grid of the shared substrate rings: contacts and Metal1 on every ring line (VSS)
ring_x = [HX0 - 2.9 + k * HPX for k in range(HCOLS + 1)]
ring_y = [HY0 - 2.88 + j * HPY for j in range(HROWS + 1)]
RX0, RX1 = HX0 - 3.15, HX0 + (HCOLS - 1) * HPX + 3.15
RY0, RY1 = HY0 - 3.13, HY0 + (HROWS - 1) * HPY + 3.58
for x in ring_x:
    box(M1, x - 0.15, RY0, x + 0.15, RY1)
    for j in range(HROWS):
        conts_v(x, ring_y[j] + 0.45, ring_y[j + 1] - 0.45)
for y in ring_y:
    box(M1, RX0, y - 0.15, RX1, y + 0.15)
    for k in range(HCOLS):
        conts(ring_x[k] + 0.45, ring_x[k + 1] - 0.45, y)
# emitters: one Metal2 line a row through the cells' emitter pads, tied to the ring grid where it
# crosses each vertical ring line
for r in range(HROWS):
    _, cy = hbt_centre(r, 0)
    hline(M2, RX0, RX1, cy, 0.38)
    for x in ring_x:
        via(V1, M1, M2, x, cy)

# Metal3 tracks of the active rows leave at the right to the Metal4 buses VBEA and VBEB
BUS_A, BUS_B = 38.0, 41.0
for r in (1, 2):
    _, cy = hbt_centre(r, 0)
    x_first = HX0 + HPX - 1.2
    hline(M3, x_first, BUS_A + 0.2, cy + HTRACK["A"])
    hline(M3, x_first, BUS_B + 0.2, cy + HTRACK["B"])
    via(V3, M3, M4, BUS_A, cy + HTRACK["A"])
    via(V3, M3, M4, BUS_B, cy + HTRACK["B"])

# ===================== PMOS mirror (origin: Activ corner of unit row 0, column 0) =====================
MX0, MY0 = 0.0, 28.0
MROWS = MCOLS = 5
unit = pc["pm_unit"]      # Activ 0..4.68 x 0..4.0, gate 0.34..4.34, source strip x 0.15, drain x 4.53
MTRACK = {"N8": 1.0, "NI": 2.4, "VBP": 4.4}


def mos_origin(r, c):
    return MX0 + c * MPX, MY0 + r * MPY


for r in range(MROWS):
    for c in range(MCOLS):
        ox, oy = mos_origin(r, c)
        top.add(gdstk.Reference(unit, (ox, oy)))
        # gate contact row on a poly extension above the Activ (0.32 um clear of it, Cnt.e)
        box(GATPOLY, ox + 0.34, oy + 4.18, ox + 4.34, oy + 4.62)
        conts(ox + 0.41, ox + 4.27, oy + 4.40)
        # source to the VDD column line (Metal2 over the source strip)
        for yv in (0.6, 1.6, 2.6, 3.4):
            via(V1, M1, M2, ox + 0.15, oy + yv)
        active = 1 <= r <= 3 and 1 <= c <= 3
        if not active:
            # dummy: gate strip joined to the source strip at the top, drain to source at the bottom
            box(M1, ox + 0.07, oy + 4.27, ox + 4.34, oy + 4.53)
            box(M1, ox + 0.07, oy + 4.0, ox + 0.23, oy + 4.53)
            box(M1, ox + 0.07, oy - 0.6, ox + 0.23, oy)
            box(M1, ox + 4.45, oy - 0.6, ox + 4.61, oy)
            box(M1, ox + 0.07, oy - 0.6, ox + 4.61, oy - 0.34)
            continue
        node = "NI" if (r, c) == (2, 2) else "N8"
        stack(ox + 4.53, oy + MTRACK[node], 1, 3)
# gate strips of the active rows (VBP) and their Metal3 tracks, which leave at the left
VBP_BUS = MX0 - 3.0
for r in (1, 2, 3):
    ox, oy = mos_origin(r, 1)
    box(M1, ox + 0.34, oy + 4.27, ox + 2 * MPX + 4.34, oy + 4.53)
    stack(ox + MPX + 2.34, oy + 4.40, 1, 3)
    hline(M3, VBP_BUS - 0.2, ox + MPX + 2.54, oy + MTRACK["VBP"])
    via(V3, M3, M4, VBP_BUS, oy + MTRACK["VBP"])
vline(M4, VBP_BUS, MY0 + MPY + 4.0, MY0 + 3 * MPY + 4.8)
# VDD: one Metal2 line a column over the source strips, joined by the n-well tie ring around the array
MW0, MW1 = MX0 - 2.0, MX0 + 4 * MPX + 4.68 + 2.0
MH0, MH1 = MY0 - 2.0, MY0 + 4 * MPY + 4.62 + 2.0
for c in range(MCOLS):
    ox, _ = mos_origin(0, c)
    vline(M2, ox + 0.15, MH0, MH1, 0.38)
    via(V1, M1, M2, ox + 0.15, MH0 + 0.4)
    via(V1, M1, M2, ox + 0.15, MH1 - 0.4)
ring_tap(MW0, MH0, MW1, MH1, 0.8, p_type=False)
box(NWELL, MW0 - 0.5, MH0 - 0.5, MW1 + 0.5, MH1 + 0.5)
# N8 (rows 1..3) and NI (row 2) tracks leave at the right; N8 is joined by a Metal4 bus
N8_BUS, NI_JOG = MW1 + 1.5, MW1 + 3.0
for r in (1, 2, 3):
    _, oy = mos_origin(r, 0)
    hline(M3, MX0 + MPX + 3.5, N8_BUS + 0.2, oy + MTRACK["N8"])
    via(V3, M3, M4, N8_BUS, oy + MTRACK["N8"])
vline(M4, N8_BUS, MY0 + MPY + 0.6, MY0 + 3 * MPY + 1.4)

# ===================== steering switches =====================
# Each pair in its own n-well tied to its source (NI or N8), as in the schematic: no body effect.
# Column A (drains on VBEA) at x = BUS_A - 0.83, column B (VBEB) at BUS_B - 0.83, so each drain strip
# lies under its Metal4 bus. 8I switches (8u) below in the N8 well, gates at their top; I switches (2u)
# above in the NI well, gates at their bottom: both gate rows face the gap where SWAP and SWAPB run.
SW8_Y = MY0 + 5.0          # the N8 track of mirror row 1 (y = MY0 + 7.0) crosses their sources
SW1_Y = MY0 + 16.2
NI_Y = SW1_Y + 0.5         # the NI track, jogged up from mirror row 2
SWAP_Y, SWAPB_Y = MY0 + 14.2, MY0 + 14.9
sw = {  # name: (cell, column bus x, origin y, gate net, gate on top)
    "S8A": ("pm_sw8", BUS_A, SW8_Y, "SWAPB", True),
    "S8B": ("pm_sw8", BUS_B, SW8_Y, "SWAP", True),
    "SIA": ("pm_sw1", BUS_A, SW1_Y, "SWAP", False),
    "SIB": ("pm_sw1", BUS_B, SW1_Y, "SWAPB", False),
}
for name, (cname, bus, oy, gnet, gate_top) in sw.items():
    h = 8.0 if cname == "pm_sw8" else 2.0
    ox = bus - 0.83
    top.add(gdstk.Reference(pc[cname], (ox, oy)))
    # gate contact on a poly extension (0.3 um poly encloses the 0.16 contact by 0.07)
    gy = oy + h + 0.40 if gate_top else oy - 0.40
    box(GATPOLY, ox + 0.34, oy + h if gate_top else oy, ox + 0.64, gy + 0.2 if gate_top else gy - 0.2)
    box(CONT, ox + 0.41, gy - 0.08, ox + 0.57, gy + 0.08)
    line_y = SWAP_Y if gnet == "SWAP" else SWAPB_Y
    if gate_top:
        box(M1, ox + 0.36, gy - 0.13, ox + 0.62, line_y)
        via(V1, M1, M2, ox + 0.49, line_y)
    else:
        # the 8I switch below in the same column drops its gate at x + 0.49: this one jogs right
        jog = gy - 0.4
        box(M1, ox + 0.36, jog, ox + 0.62, gy + 0.13)
        box(M1, ox + 0.36, jog, ox + 1.46, jog + 0.26)
        box(M1, ox + 1.2, line_y, ox + 1.46, jog + 0.26)
        via(V1, M1, M2, ox + 1.33, line_y)
    # source (left strip) to its net's Metal3 track, drain (right strip) to the Metal4 bus
    src_y = SW8_Y + 2.0 if cname == "pm_sw8" else NI_Y
    stack(ox + 0.15, src_y, 1, 3)
    drn_y = oy + (5.0 if cname == "pm_sw8" else 1.5)
    stack(ox + 0.83, drn_y, 1, 4)
# n wells with their ties (left of column A), each tie joined to the left switch's source strip
for oy, h, jump_top in ((SW8_Y, 8.0, False), (SW1_Y, 2.0, True)):
    ox = BUS_A - 0.83
    tap(ox - 1.5, oy, ox - 0.9, oy + h, p_type=False)
    jy = oy + h + 0.35 if jump_top else oy - 0.61
    box(M1, ox - 1.5, jy, ox + 0.23, jy + 0.26)
    box(M1, ox + 0.07, min(jy, oy), ox + 0.23, max(jy + 0.26, oy + h))
    box(M1, ox - 1.5, min(jy, oy), ox - 0.9, max(jy + 0.26, oy + h))
    box(NWELL, ox - 2.0, oy - (0.6 if jump_top else 1.2), BUS_B + 0.83 + 0.8,
        oy + h + (1.2 if jump_top else 0.6))
# NI: mirror row 2 track -> Metal4 jog -> Metal3 at the I switches' sources
_, oy2 = mos_origin(2, 0)
hline(M3, MX0 + 2 * MPX + 3.5, NI_JOG + 0.2, oy2 + MTRACK["NI"])
via(V3, M3, M4, NI_JOG, oy2 + MTRACK["NI"])
vline(M4, NI_JOG, oy2 + MTRACK["NI"] - 0.2, NI_Y + 0.2)
via(V3, M3, M4, NI_JOG, NI_Y)
hline(M3, NI_JOG - 0.2, BUS_B - 0.5, NI_Y)
# N8: mirror row 1 track runs on to the 8I switches' sources
_, oy1 = mos_origin(1, 0)
hline(M3, N8_BUS, BUS_B - 0.5, oy1 + MTRACK["N8"])
# VBEA, VBEB buses from the HBT tracks up to the I switches
vline(M4, BUS_A, HY0 + HPY + 1.5, SW1_Y + 2.3)
vline(M4, BUS_B, HY0 + HPY + 2.3, SW1_Y + 2.3)
# SWAP and SWAPB run right to their ports
SW_X1 = BUS_B + 3.0
hline(M2, BUS_A - 1.0, SW_X1, SWAP_Y)
hline(M2, BUS_A - 1.0, SW_X1, SWAPB_Y)

# ===================== substrate ring around the block, ports =====================
BX0, BY0 = MW0 - 3.0, RY0 - 2.0
BX1, BY1 = SW_X1 + 1.5, MH1 + 2.0
ring_tap(BX0, BY0, BX1, BY1, 0.8, p_type=True)
# tie the HBT ring grid to the outer ring on Metal1 (the substrate joins them too)
box(M1, BX0 + 0.8, ring_y[0] - 0.15, RX0, ring_y[0] + 0.15)

label(M1, "VSS", BX0 + 0.4, BY0 + 0.4)
label(M2, "VDD", MX0 + 2 * MPX + 0.15, MH1 - 0.4)
label(M4, "VBP", VBP_BUS, MY0 + 2 * MPY + 4.4)
label(M2, "SWAP", SW_X1 - 0.3, SWAP_Y)
label(M2, "SWAPB", SW_X1 - 0.3, SWAPB_Y)
label(M4, "VBEA", BUS_A, SW1_Y + 2.0)
label(M4, "VBEB", BUS_B, SW1_Y + 2.0)

os.makedirs(os.path.dirname(sys.argv[2]) or ".", exist_ok=True)
lib.write_gds(sys.argv[2])
print("core.py: wrote", sys.argv[2])
