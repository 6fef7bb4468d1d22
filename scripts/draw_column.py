#!/usr/bin/env python3
# ----------------------------------------------------------------------
# draw_column.py   layout of the bsram_column slice
# ----------------------------------------------------------------------

import argparse
import dataclasses
import math
import pathlib
import re
import sys

ROWS = 16
CELL_FILES = {
    "bsram_bitcell": ("xpu_q", "xpu_qb", "xpd_q", "xpd_qb", "xax_q", "xax_qb"),
    "bsram_footer": ("xsleep",),
    "bsram_precharge": ("xpre_bl", "xpre_blb", "xeq"),
    "bsram_write_driver": ("xinv_p", "xinv_n", "xen_bl", "xdat_bl", "xen_blb", "xdat_blb", "xen_inv_p",
                           "xen_inv_n1", "xen_inv_n2", "xres_en", "xres_bl", "xres_blb"),
    "bsram_sense_amp": ("xpre_t", "xpre_c", "xlat_pt", "xlat_pc", "xlat_nt", "xlat_nc", "xin_t", "xin_c",
                        "xtail", "xbuf_tp", "xbuf_tn", "xset", "xrst", "xkeep_pf", "xkeep_pc", "xkeep_nf",
                        "xkeep_nc", "xhold_p", "xhold_n", "xout_p", "xout_n"),
}


# ======================================================================
# Netlists
# ======================================================================

class NetlistError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple
    w: float
    l: float
    nf: int

    @property
    def finger(self):
        return self.w / self.nf


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:].strip()}")
        else:
            lines.append((number, line))
    return lines


def parse_device(number, line):
    words = line.split()
    positional = [word for word in words if "=" not in word]
    values = dict(word.lower().split("=", 1) for word in words if "=" in word)
    if len(positional) != 6 or words[:6] != positional:
        raise NetlistError(f"line {number}: {words[0]} needs four nodes and a model before its sizes")
    model = positional[5].lower()
    if not model.startswith("sky130_fd_pr__"):
        raise NetlistError(f"line {number}: {words[0]} is no kit device ({positional[5]})")
    sizes = {}
    for key in ("w", "l", "nf"):
        if key not in values:
            raise NetlistError(f"line {number}: {words[0]} has no {key}")
        try:
            sizes[key] = float(values[key])
        except ValueError:
            raise NetlistError(f"line {number}: {words[0]} has {key}={values[key]}, not a number") from None
        if not math.isfinite(sizes[key]) or sizes[key] <= 0:
            raise NetlistError(f"line {number}: {words[0]} has {key}={values[key]}")
    if sizes["nf"] != int(sizes["nf"]):
        raise NetlistError(f"line {number}: {words[0]} has a fractional nf")
    return Device(words[0].lower(), model, tuple(node.lower() for node in positional[1:5]),
                  sizes["w"], sizes["l"], int(sizes["nf"]))


def read_cell(text, name, wanted=()):
    """{device name: Device} of .subckt name; every wanted device must be there."""
    lines = logical_lines(text)
    starts = [index for index, (_, line) in enumerate(lines)
              if re.match(rf"\.subckt\s+{re.escape(name)}(\s|$)", line, re.I)]
    if len(starts) != 1:
        raise NetlistError(f"{'no' if not starts else 'more than one'} .subckt {name}")
    devices = {}
    for number, line in lines[starts[0] + 1:]:
        keyword = line.split()[0].lower()
        if keyword == ".ends":
            break
        if keyword.startswith("."):
            raise NetlistError(f"line {number}: {keyword} inside {name}")
        if not keyword.startswith("x"):
            raise NetlistError(f"line {number}: {line.split()[0]} cannot be drawn")
        device = parse_device(number, line)
        if device.name in devices:
            raise NetlistError(f"line {number}: {line.split()[0]} appears twice")
        devices[device.name] = device
    else:
        raise NetlistError(f"{name} has no .ends")
    missing = [device for device in wanted if device not in devices]
    if missing:
        raise NetlistError(f"{name} lacks {', '.join(missing)}")
    return devices


def read_sizes(folder):
    """{cell: {device: Device}} for every cell that the slice places."""
    sizes = {}
    for cell, wanted in CELL_FILES.items():
        path = pathlib.Path(folder) / f"{cell}.sp"
        try:
            sizes[cell] = read_cell(path.read_text(), cell, wanted)
        except OSError as error:
            raise NetlistError(f"{path}: {error.strerror}") from None
        except NetlistError as error:
            raise NetlistError(f"{path}: {error}") from None
    return sizes


# ======================================================================
# Rules (um)
# ======================================================================

GRID         = 0.005
CUT          = 0.17     # licon and mcon
CUT_SPACE    = 0.17     # licon
DIFF_CUT     = 0.04     # diff around licon
DIFF_CUT_END = 0.06     # diff around licon, one direction
CUT_GATE     = 0.055    # licon to gate
DIFF_SPACE   = 0.27
DIFF_OVER    = 0.25     # diff past a gate
POLY_OVER    = 0.13     # poly past diff
POLY_SPACE   = 0.21
POLY_DIFF    = 0.075
POLY_TAP     = 0.055
PC_DIFF      = 0.19     # poly licon to diff
PC_PDIFF     = 0.235    # poly licon to p diff
PC_POLY      = 0.05     # poly around licon
PC_POLY_END  = 0.08     # poly around licon, one direction
NPC_OVER     = 0.10
LI_END       = 0.08     # li around licon, one direction
LI_SPACE     = 0.17
LI_WIDTH     = 0.17
MCON_SPACE   = 0.19
M1_END       = 0.06     # met1 around mcon, one direction
M1_SPACE     = 0.14
VIA          = 0.15
VIA_SPACE    = 0.17
VIA_SIDE     = 0.055    # met1 and met2 around via
VIA_END      = 0.085    # met1 and met2 around via, one direction
M2_SPACE     = 0.14
M2_WIDTH     = 0.14
VIA2         = 0.20
VIA2_M2      = 0.04
VIA2_M2_END  = 0.085
VIA2_M3      = 0.065
M3_WIDTH     = 0.30
M3_SPACE     = 0.30
TAP_CUT_END  = 0.12     # tap around licon, one direction
TAP_AREA     = 0.0702
IMPLANT_OVER = 0.125
IMPLANT_MIN  = 0.38
NWELL_OVER   = 0.18     # nwell around p diff and n tap
NWELL_NDIFF  = 0.34
NWELL_SPACE  = 1.27
NWELL_WIDTH  = 0.84

EDGE = DIFF_SPACE / 2                          # diff to the slice's side
EDGE_LINE = (0.07, 0.21)                       # supply lines along the sides, from the side
SD_END = DIFF_CUT_END + CUT + CUT_GATE         # contacted end of a device
SD_MID = 2 * CUT_GATE + CUT                    # contact between two gates
SD_JOG = DIFF_OVER + POLY_DIFF + 0.005         # contact where the width steps
PC_HALF = CUT / 2 + PC_POLY_END                # long half of a poly contact pad

LAYERS = {
    "nwell": (64, 20), "ndiff": (65, 20), "pdiff": (65, 20), "ntap": (65, 44), "ptap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20),
}
LABEL_TYPE = 5
PIN_TYPE = 16


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 4)


# ======================================================================
# Canvas
# ======================================================================

class Canvas:
    def __init__(self):
        self.boxes = {}
        self.labels = []
        self.spans = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 > 1e-6 and y1 - y0 > 1e-6:
            self.boxes.setdefault(layer, []).append((x0, y0, x1, y1))

    def centred(self, layer, x, y, half_x, half_y):
        self.box(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def label(self, layer, text, x, y, pin=None):
        self.labels.append((layer, text, snap(x), snap(y), pin))

    def place(self, other, dx=0.0, dy=0.0, flip_y=False, transpose=False):
        def move(x, y):
            if transpose:
                x, y = y, x
            return x + dx, (-y if flip_y else y) + dy

        for layer, boxes in other.boxes.items():
            for x0, y0, x1, y1 in boxes:
                self.box(layer, *move(x0, y0), *move(x1, y1))
        for layer, text, x, y, pin in other.labels:
            if pin:
                pin = (*move(pin[0], pin[1]), *move(pin[2], pin[3]))
            self.label(layer, text, *move(x, y), pin)

    def extent(self, layers=None):
        boxes = [box for layer, found in self.boxes.items() if layers is None or layer in layers for box in found]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))


# ======================================================================
# Contacts and devices
# ======================================================================

def cut_centres(low, high, enclosure=DIFF_CUT):
    """Centres of as many licons as fit in [low, high], with the given enclosure."""
    room = high - low - 2 * enclosure
    count = max(1, int((room + CUT_SPACE) / (CUT + CUT_SPACE) + 1e-6))
    if room < CUT - 1e-6:
        raise ValueError(f"no room for a contact between {low} and {high}")
    first = snap((low + high) / 2 - (count - 1) * (CUT + CUT_SPACE) / 2)
    return [snap(first + index * (CUT + CUT_SPACE)) for index in range(count)]


def diff_contacts(c, x, low, high):
    """A column of licons on diffusion, with li over them and inside it; returns the li box."""
    centres = cut_centres(low, high, LI_END)
    for y in centres:
        c.centred("licon", x, y, CUT / 2, CUT / 2)
    li = (x - CUT / 2, centres[0] - CUT / 2 - LI_END, x + CUT / 2, centres[-1] + CUT / 2 + LI_END)
    c.box("li", *li)
    return li


def poly_contact(c, x, y, vertical=True, li_vertical=None):
    """A licon on poly with its pad, npc and li; the li runs along the long side."""
    long, short = PC_HALF, CUT / 2 + PC_POLY
    hx, hy = (short, long) if vertical else (long, short)
    c.centred("licon", x, y, CUT / 2, CUT / 2)
    c.centred("poly", x, y, hx, hy)
    c.centred("npc", x, y, CUT / 2 + NPC_OVER, CUT / 2 + NPC_OVER)
    li_vertical = vertical if li_vertical is None else li_vertical
    lx, ly = (CUT / 2, long) if li_vertical else (long, CUT / 2)
    c.centred("li", x, y, lx, ly)


def mcon(c, x, y, half_x=CUT / 2 + M1_END, half_y=CUT / 2 + M1_END):
    c.centred("mcon", x, y, CUT / 2, CUT / 2)
    c.centred("li", x, y, CUT / 2, CUT / 2)
    c.centred("met1", x, y, half_x, half_y)


def via1(c, x, y, vertical=True):
    side, end = VIA / 2 + VIA_SIDE, VIA / 2 + VIA_END
    hx, hy = (side, end) if vertical else (end, side)
    c.centred("via", x, y, VIA / 2, VIA / 2)
    c.centred("met1", x, y, hx, hy)
    c.centred("met2", x, y, hx, hy)


def via2(c, x, y):
    c.centred("via2", x, y, VIA2 / 2, VIA2 / 2)
    c.centred("met2", x, y, VIA2 / 2 + VIA2_M2, VIA2 / 2 + VIA2_M2_END)
    c.centred("met3", x, y, VIA2 / 2 + VIA2_M3, VIA2 / 2 + VIA2_M3)


@dataclasses.dataclass
class Strip:
    """Positions in a strip of series gates: gates[i] = (x0, x1), contacts[i] = x or None."""
    gates: list
    regions: list
    contacts: list
    lis: list
    y0: float
    heights: list


def strip(c, kind, x0, y0, gates, regions=None, contacts=None):
    """Gates side by side on one diffusion, their widths up from y0.

    gates holds (L, W) of each gate. regions holds the width of each source or
    drain (None: the least that works), contacts the x of its licons from the
    region's left side (None: centred, False: none)."""
    count = len(gates)
    regions = list(regions or [None] * (count + 1))
    contacts = list(contacts or [None] * (count + 1))
    for index in range(count + 1):
        if regions[index] is None:
            if index in (0, count):
                regions[index] = SD_END
            elif gates[index - 1][1] != gates[index][1]:
                regions[index] = SD_JOG
            else:
                regions[index] = SD_MID
    x, spans, gate_spans = x0, [], []
    for index in range(count + 1):
        spans.append((snap(x), snap(x + regions[index])))
        x += regions[index]
        if index < count:
            gate_spans.append((snap(x), snap(x + gates[index][0])))
            x += gates[index][0]
    heights = []
    for index, (left, right) in enumerate(spans):
        beside = [gates[i][1] for i in (index - 1, index) if 0 <= i < count]
        low = min(beside)
        heights.append(low)
        c.box(kind, left, y0, right, y0 + low)
        for i in (index - 1, index):
            if 0 <= i < count and gates[i][1] > low:
                edge = gate_spans[i][1] if i == index - 1 else gate_spans[i][0]
                reach = DIFF_OVER if i == index - 1 else -DIFF_OVER
                c.box(kind, edge, y0, edge + reach, y0 + gates[i][1])
    for (left, right), (length, width) in zip(gate_spans, gates):
        c.box(kind, left, y0, right, y0 + width)
        c.box("poly", left, y0 - POLY_OVER, right, y0 + width + POLY_OVER)
    xs, lis = [], []
    for index, (left, right) in enumerate(spans):
        where = contacts[index]
        if where is False:
            xs.append(None)
            lis.append(None)
            continue
        x = snap(left + where) if where is not None else snap((left + right) / 2)
        if index == 0 and where is None:
            x = snap(right - CUT_GATE - CUT / 2)
        if index == count and where is None:
            x = snap(left + CUT_GATE + CUT / 2)
        xs.append(x)
        lis.append(diff_contacts(c, x, y0, y0 + heights[index]))
    return Strip(gate_spans, spans, xs, lis, y0, heights)


def strip_width(gates, regions=None):
    total = sum(length for length, _ in gates)
    count = len(gates)
    for index in range(count + 1):
        given = regions[index] if regions else None
        if given is not None:
            total += given
        elif index in (0, count):
            total += SD_END
        elif gates[index - 1][1] != gates[index][1]:
            total += SD_JOG
        else:
            total += SD_MID
    return total


def tap_row(c, kind, x0, x1, y, half=CUT / 2):
    """A tap strip along x with a row of licons and li."""
    c.box(kind, x0, y - half, x1, y + half)
    xs = cut_centres(x0, x1, TAP_CUT_END)
    for x in xs:
        c.centred("licon", x, y, CUT / 2, CUT / 2)
    c.box("li", xs[0] - CUT / 2 - LI_END, y - CUT / 2, xs[-1] + CUT / 2 + LI_END, y + CUT / 2)
    return xs


# ======================================================================
# Bit cell
# ======================================================================

@dataclasses.dataclass
class CellPlan:
    """Bit cell positions that the slice needs; y = 0 is the bitline contact row."""
    width: float
    height: float
    bl_x: float
    wl_y: float
    vgnd_y: float
    q_x: float
    q_y: float
    tap_x: float
    supply_x: tuple


def cell_geometry(sizes, width=0.0):
    access, down, up_ = (sizes["bsram_bitcell"][name] for name in ("xax_q", "xpd_q", "xpu_q"))
    plan = {}
    plan["leg"] = leg = access.w
    plan["gate"] = gate = max(down.l, up_.l)
    # pull-down and pull-up share a vertical gate line
    xb = max(EDGE + SD_END + up_.l / 2,
             EDGE + leg + POLY_DIFF + down.l / 2,
             EDGE + CUT / 2 + DIFF_CUT_END + max(2 * CUT, down.l / 2 + CUT_GATE + CUT / 2))
    plan["xb"] = xb = up(xb)
    plan["width"] = width = max(width, up(2 * xb + gate + SD_MID))
    plan["q_x"] = snap(xb - max(2 * CUT, down.l / 2 + CUT_GATE + CUT / 2))
    return plan


def bitcell(sizes, width, rails):
    """One cell, bitline contacts at y = 0 and the n tap row at the top."""
    access, down, up_ = (sizes["bsram_bitcell"][name] for name in ("xax_q", "xpd_q", "xpu_q"))
    for device in (access, down, up_):
        if device.nf != 1:
            raise NetlistError(f"bsram_bitcell: {device.name} must have nf=1 to be drawn")
    geometry = cell_geometry(sizes, width)
    c = Canvas()
    xb, q_x = geometry["xb"], geometry["q_x"]
    xc, qb_x = snap(width - xb), snap(width - q_x)
    mid = snap(width / 2)

    # word line gates
    g0 = CUT / 2 + CUT_GATE
    g1 = snap(g0 + access.l)
    gc = snap((g0 + g1) / 2)
    c.box("poly", 0, g0, width, g1)
    strap_x = snap(EDGE + access.w + PC_DIFF + CUT / 2)
    pad_top = max(g1, gc + CUT / 2 + PC_POLY)
    wl_y = snap(VIA / 2 + VIA_END + M1_SPACE + CUT / 2 + 0.03)
    for x in (strap_x, width - strap_x):
        poly_contact(c, x, gc, vertical=False)
        c.box("li", x - CUT / 2, gc, x + CUT / 2, wl_y + CUT / 2)
        mcon(c, x, wl_y, CUT / 2 + M1_END, CUT / 2 + 0.03)
    c.box("met1", 0, wl_y - CUT / 2 - 0.03, width, wl_y + CUT / 2 + 0.03)

    # access legs
    y_pd = up(max(g1 + DIFF_OVER, pad_top + POLY_SPACE + POLY_OVER))
    bl_x = snap(EDGE + access.w / 2)
    for left in (EDGE, width - EDGE - access.w):
        c.box("ndiff", left, -CUT / 2 - DIFF_CUT_END, left + access.w, y_pd)
    for x in (bl_x, width - bl_x):
        c.centred("licon", x, 0, CUT / 2, CUT / 2)
        c.centred("li", x, 0, CUT / 2, CUT / 2 + LI_END)
        mcon(c, x, 0, VIA / 2 + VIA_SIDE, VIA / 2 + VIA_END)
        via1(c, x, 0)

    # pull-down row
    row = strip(c, "ndiff", EDGE, y_pd, [(down.l, down.w), (down.l, down.w)],
                regions=[xb - down.l / 2 - EDGE, xc - xb - down.l, width - EDGE - xc - down.l / 2],
                contacts=[q_x - EDGE, None, qb_x - xc - down.l / 2])
    vgnd_y = snap(y_pd + down.w / 2)
    mcon(c, mid, vgnd_y, VIA / 2 + VIA_SIDE, VIA / 2 + VIA_END)
    via1(c, mid, vgnd_y)

    # cross-coupling
    y1 = snap(y_pd + down.w + PC_DIFF + CUT / 2)
    y2 = snap(y1 + PC_HALF + LI_SPACE + CUT / 2)
    y_pu = up(max(y2 + CUT / 2 + PC_PDIFF, y_pd + down.w + NWELL_NDIFF + NWELL_OVER))
    poly_contact(c, xc, y1)
    poly_contact(c, xb, y2)
    c.box("li", q_x - CUT / 2, y1 - CUT / 2, xc + CUT / 2, y1 + CUT / 2)
    c.box("li", xb - CUT / 2, y2 - CUT / 2, qb_x + CUT / 2, y2 + CUT / 2)
    for x in (xb, xc):
        c.box("poly", x - down.l / 2, y_pd + down.w, x + down.l / 2, y_pu - POLY_OVER)
    c.box("poly", xb - CUT / 2 - PC_POLY, y2, xb + CUT / 2 + PC_POLY, y_pu - POLY_OVER)

    # pull-up row
    top = strip(c, "pdiff", EDGE, y_pu, [(up_.l, up_.w), (up_.l, up_.w)],
                regions=[xb - up_.l / 2 - EDGE, xc - xb - up_.l, width - EDGE - xc - up_.l / 2])
    for x, low, high in ((q_x, row.lis[0], top.lis[0]), (qb_x, row.lis[2], top.lis[2])):
        c.box("li", x - CUT / 2, low[1], x + CUT / 2, high[3])
        c.box("li", min(x - CUT / 2, high[0]), high[1], max(x + CUT / 2, high[2]), high[3])

    # n tap row
    height = snap(max(y_pu + up_.w + DIFF_SPACE, y_pu + up_.w + POLY_OVER + POLY_TAP) + CUT / 2)
    xs = tap_row(c, "ntap", EDGE, width - EDGE, height)
    c.box("li", mid - CUT / 2, top.lis[1][1], mid + CUT / 2, height)
    for x in xs[::2]:
        c.centred("mcon", x, height, CUT / 2, CUT / 2)
    c.box("met1", 0, height - VIA / 2 - VIA_SIDE, width, height + VIA / 2 + VIA_SIDE)
    for x in rails["vdd"]:
        via1(c, x, height)

    # p tap under the word lines
    tap_half = up(max(2 * TAP_CUT_END + CUT, TAP_AREA / CUT) / 2)
    c.box("ptap", mid - tap_half, -CUT / 2, mid + tap_half, CUT / 2)
    c.centred("licon", mid, 0, CUT / 2, CUT / 2)
    c.centred("li", mid, 0, CUT / 2 + LI_END, CUT / 2)
    c.centred("mcon", mid, 0, CUT / 2, CUT / 2)
    left, right = rails["vss"]
    c.box("met1", left - VIA / 2 - VIA_SIDE, -VIA / 2 - VIA_END, right + VIA / 2 + VIA_SIDE, VIA / 2 + VIA_END)
    for x in rails["vss"]:
        via1(c, x, 0)

    plan = CellPlan(width, height, bl_x, wl_y, vgnd_y, q_x, snap(y_pd + down.w / 2), mid,
                    (rails["vss"], rails["vdd"]))
    return c, plan


# ======================================================================
# Output
# ======================================================================

def clustered(boxes, space):
    """Bounding boxes of groups of boxes that lie closer than space."""
    boxes = list(boxes)
    changed = True
    while changed:
        changed = False
        for i in range(len(boxes)):
            for j in range(i + 1, len(boxes)):
                a, b = boxes[i], boxes[j]
                if (a[0] - space < b[2] and b[0] - space < a[2] and a[1] - space < b[3] and b[1] - space < a[3]):
                    boxes[i] = (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))
                    del boxes[j]
                    changed = True
                    break
            if changed:
                break
    return boxes


def merged(boxes, grow=0.0, close=0.0):
    import gdstk

    polygons = [gdstk.rectangle((x0 - grow, y0 - grow), (x1 + grow, y1 + grow)) for x0, y0, x1, y1 in boxes]
    polygons = gdstk.boolean(polygons, [], "or")
    if close:
        polygons = gdstk.offset(polygons, close, join="miter", use_union=True)
        polygons = gdstk.offset(polygons, -close, join="miter", use_union=True)
    return polygons


def finish(c):
    """Drawn layers, with implants, wells and npc made from the devices."""
    import gdstk

    layers = {}
    for layer, boxes in c.boxes.items():
        layers.setdefault(LAYERS[layer], []).extend(boxes)
    grown = {"nsdm": ["ndiff", "ntap"], "psdm": ["pdiff", "ptap"]}
    for implant, sources in grown.items():
        boxes = [(x0 - IMPLANT_OVER, y0 - IMPLANT_OVER, x1 + IMPLANT_OVER, y1 + IMPLANT_OVER)
                 for source in sources for x0, y0, x1, y1 in c.boxes.get(source, [])]
        layers[LAYERS[implant]] = merged(boxes + c.boxes.get(implant, []), 0, IMPLANT_MIN / 2 - GRID)
    wells = [(x0 - NWELL_OVER, y0 - NWELL_OVER, x1 + NWELL_OVER, y1 + NWELL_OVER)
             for source in ("pdiff", "ntap") for x0, y0, x1, y1 in c.boxes.get(source, [])]
    layers[LAYERS["nwell"]] = merged(clustered(wells, NWELL_SPACE))
    layers[LAYERS["npc"]] = merged(clustered(c.boxes.get("npc", []), 0.27))
    shapes = []
    for (number, datatype), boxes in layers.items():
        polygons = boxes if boxes and isinstance(boxes[0], gdstk.Polygon) else merged(boxes)
        for polygon in polygons:
            polygon.layer, polygon.datatype = number, datatype
            shapes.append(polygon)
    return shapes


def write_gds(c, name, path):
    import gdstk

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    cell.add(*finish(c))
    for layer, text, x, y, pin in c.labels:
        number = LAYERS[layer][0]
        cell.add(gdstk.Label(text, (x, y), layer=number, texttype=LABEL_TYPE))
        if pin:
            cell.add(gdstk.rectangle(pin[:2], pin[2:], layer=number, datatype=PIN_TYPE))
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


# ======================================================================
# Slice
# ======================================================================

@dataclasses.dataclass
class Tracks:
    """Vertical met2 lines of the slice."""
    width: float
    bl: float
    vss: float
    vdd: float

    def mirror(self, x):
        return snap(self.width - x)

    @property
    def mid(self):
        return snap(self.width / 2)


def via_stack(c, x, y, top="met3"):
    """From li at (x, y) up to the named metal."""
    mcon(c, x, y, VIA / 2 + VIA_SIDE, VIA / 2 + VIA_END)
    via1(c, x, y)
    if top == "met3":
        via2(c, x, y)


def rail(c, y, width, name):
    half = VIA2 / 2 + VIA2_M3
    c.box("met3", 0, y - half, width, y + half)
    c.label("met3", name, width / 2, y, (0, y - half, width, y + half))


def transposed_strip(c, kind, y0, x0, gates, regions=None, contacts=None):
    """A strip whose gates run along x, stacked up from y0; widths run right from x0."""
    t = Canvas()
    found = strip(t, kind, y0, x0, gates, regions, contacts)
    c.place(t, transpose=True)
    return found


def vdd_tap_row(c, tracks, y):
    """An n tap across the slice, strapped to both vdd tracks."""
    xs = tap_row(c, "ntap", EDGE, tracks.width - EDGE, y)
    for x in xs[::2]:
        c.centred("mcon", x, y, CUT / 2, CUT / 2)
    c.box("met1", 0, y - VIA / 2 - VIA_SIDE, tracks.width, y + VIA / 2 + VIA_SIDE)
    for x in (tracks.vdd, tracks.mirror(tracks.vdd)):
        via1(c, x, y)


def footer(c, sizes, tracks, base):
    """Sleep transistor above the array, fingers across the column; returns its top."""
    sleep = sizes["bsram_footer"]["xsleep"]
    finger = snap(sleep.finger)
    left = snap(tracks.mid - finger / 2)
    if left - PC_DIFF - CUT - PC_POLY < 0:
        raise NetlistError(f"bsram_footer: a {finger} um finger is too wide for the {tracks.width} um column")
    rows = transposed_strip(c, "ndiff", base, left, [(sleep.l, finger)] * sleep.nf)
    mcons = cut_centres(left, left + finger, 0.1)[::2]
    vgnd_top = None
    for index, y in enumerate(rows.contacts):
        for x in mcons:
            c.centred("mcon", x, y, CUT / 2, CUT / 2)
        if index % 2 == 0:
            c.box("met1", tracks.vss - VIA / 2 - VIA_END, y - VIA / 2 - VIA_SIDE,
                  tracks.mirror(tracks.vss) + VIA / 2 + VIA_END, y + VIA / 2 + VIA_SIDE)
            for x in (tracks.vss, tracks.mirror(tracks.vss)):
                via1(c, x, y)
        else:
            c.box("met1", mcons[0] - CUT / 2 - M1_END, y - VIA / 2 - VIA_SIDE,
                  mcons[-1] + CUT / 2 + M1_END, y + VIA / 2 + VIA_SIDE)
            via1(c, tracks.mid, y, vertical=False)
            vgnd_top = y

    # gate bar and awake
    pc_x = snap(left - PC_DIFF - CUT / 2)
    first, last = rows.gates[0][0], rows.gates[-1][1]
    for low, high in rows.gates:
        c.box("poly", pc_x - CUT / 2 - PC_POLY, low, left, high)
    c.box("poly", pc_x - CUT / 2 - PC_POLY, first, pc_x + CUT / 2 + PC_POLY, last)
    pc_y = snap((first + last) / 2)
    poly_contact(c, pc_x, pc_y)
    top = rows.regions[-1][1]
    awake_y = snap(rows.contacts[-1] + max(VIA / 2 + VIA_END + M1_SPACE + VIA / 2 + VIA_SIDE,
                                           VIA / 2 + VIA_SIDE + M2_SPACE + VIA2 / 2 + VIA2_M2_END))
    c.box("li", pc_x - CUT / 2, pc_y, pc_x + CUT / 2, awake_y + CUT / 2)
    mcon(c, pc_x, awake_y, CUT / 2 + M1_END, CUT / 2 + 0.03)
    c.box("met1", pc_x - CUT / 2 - M1_END, awake_y - CUT / 2 - 0.03, tracks.mid, awake_y + CUT / 2 + 0.03)
    via1(c, tracks.mid, awake_y, vertical=False)
    via2(c, tracks.mid, awake_y)
    rail(c, awake_y, tracks.width, "awake")
    return top, vgnd_top, awake_y


def precharge(c, sizes, tracks, base):
    """Precharge and equaliser above the footer; returns the top of the block."""
    cells = sizes["bsram_precharge"]
    pre, eq = cells["xpre_bl"], cells["xeq"]
    for device in (pre, eq, cells["xpre_blb"]):
        if device.nf != 1:
            raise NetlistError(f"{device.name} must have nf=1 to be drawn")
    mid, bl, blb = tracks.mid, tracks.bl, tracks.mirror(tracks.bl)

    # equaliser under the pre_n line
    eq_left = snap(mid - SD_END - eq.l / 2)
    row = strip(c, "pdiff", eq_left, base, [(eq.l, eq.w)])
    for x, track in ((row.contacts[0], bl), (row.contacts[1], blb)):
        y = snap(base + eq.w / 2)
        mcon(c, x, y)
        c.box("met1", min(x, track) - VIA / 2 - VIA_SIDE, y - CUT / 2 - M1_END,
              max(x, track) + VIA / 2 + VIA_SIDE, y + CUT / 2 + M1_END)
        via1(c, track, y)

    # precharge pair across the pre_n line
    gate_y = snap(base + eq.w + DIFF_SPACE + SD_END)
    c.box("psdm", EDGE - IMPLANT_OVER, base - IMPLANT_OVER, tracks.width - EDGE + IMPLANT_OVER,
          gate_y + pre.l + SD_END + IMPLANT_OVER)
    c.box("poly", 0, gate_y, tracks.width, gate_y + pre.l)
    c.box("poly", mid - eq.l / 2, base + eq.w, mid + eq.l / 2, gate_y)
    pairs = []
    for x0, track in ((EDGE, bl), (tracks.width - EDGE - pre.w, blb)):
        pairs.append(transposed_strip(c, "pdiff", gate_y - SD_END, x0, [(pre.l, pre.w)]))
        via_stack(c, track, pairs[-1].contacts[0], "met2")
    pc_y = snap(gate_y + pre.l / 2)
    poly_contact(c, mid, pc_y, vertical=False)
    via_stack(c, mid, pc_y, "met2")
    vdd_y = pairs[0].contacts[1]
    for x0, vdd in ((EDGE + pre.w, tracks.vdd), (tracks.width - EDGE - pre.w, tracks.mirror(tracks.vdd))):
        # The vdd contact keeps a met1 space from the bitline via under it.
        clear = VIA / 2 + VIA_SIDE + M1_SPACE + CUT / 2 + M1_END
        if vdd < mid:
            near = snap(max(x0 - CUT / 2 - 0.1, bl + clear))
            c.box("li", x0 - CUT, vdd_y - CUT / 2, near + CUT / 2, vdd_y + CUT / 2)
        else:
            near = snap(min(x0 + CUT / 2 + 0.1, blb - clear))
            c.box("li", near - CUT / 2, vdd_y - CUT / 2, x0 + CUT, vdd_y + CUT / 2)
        mcon(c, near, vdd_y, CUT / 2 + M1_END, VIA / 2 + VIA_END)
        c.box("met1", min(near, vdd) - VIA / 2 - VIA_SIDE, vdd_y - VIA / 2 - VIA_END,
              max(near, vdd) + VIA / 2 + VIA_SIDE, vdd_y + VIA / 2 + VIA_END)
        via1(c, vdd, vdd_y)

    # n tap and pre_n
    # The tap's met1 keeps a space from the pads of the vdd contacts.
    pre_top = gate_y + pre.l + SD_END
    tap_y = up(max(pre_top + DIFF_SPACE + CUT / 2,
                   vdd_y + VIA / 2 + VIA_END + M1_SPACE + VIA / 2 + VIA_SIDE))
    vdd_tap_row(c, tracks, tap_y)
    rail_y = snap(tap_y + VIA / 2 + VIA_END + M1_SPACE + VIA2 / 2 + VIA2_M3)
    c.box("met2", mid - VIA / 2 - VIA_SIDE, pc_y, mid + VIA / 2 + VIA_SIDE, rail_y)
    via2(c, mid, rail_y)
    rail(c, rail_y, tracks.width, "pre_n")
    return rail_y + VIA2 / 2 + VIA2_M3


def restore_pair(c, cells, tracks, top, lines):
    """Restore pair, its enable pfet and the write_en inverter above the write stacks; returns the stacks' top.

    lines holds the x spans of the stacks' two enable gates, which carry
    write_en up into the inverter's nfets."""
    inv_p, inv_n, supply, pair = (cells[name] for name in ("xen_inv_p", "xen_inv_n1", "xres_en", "xres_bl"))
    bl, blb = tracks.bl, tracks.mirror(tracks.bl)
    left, right = centre(lines[0]), centre(lines[1])

    # n tap under the array, clear of its vss rail
    tap_y = snap(min(top + DIFF_SPACE - NWELL_NDIFF - NWELL_OVER - CUT / 2,
                     -(VIA / 2 + VIA_END) - M1_SPACE - VIA / 2 - VIA_SIDE))
    vdd_tap_row(c, tracks, tap_y)

    # restore pair, gates crossed to the far bitline
    far_y = snap(tap_y - VIA / 2 - VIA_SIDE - M1_SPACE - VIA / 2 - VIA_END)
    near_y = snap(far_y - 2 * (CUT / 2 + 0.03) - M1_SPACE - 0.005)
    pair_top = snap(near_y - CUT / 2 - PC_PDIFF)
    gates = [(pair.l, pair.w)] * 2
    res = strip(c, "pdiff", snap(tracks.mid - strip_width(gates) / 2), pair_top - pair.w, gates)
    # The pads move apart where the gates stand too close for them.
    spread = up(max(0.0, CUT + 2 * PC_POLY + POLY_SPACE - (centre(res.gates[1]) - centre(res.gates[0]))) / 2)
    for (x0, x1), y, track, shift in ((res.gates[0], far_y, blb, -spread), (res.gates[1], near_y, bl, spread)):
        c.box("poly", x0, pair_top, x1, y)
        poly_contact(c, centre((x0, x1)) + shift, y)
        lane_strap(c, centre((x0, x1)) + shift, y, track)
    res_y = snap(pair_top - pair.w / 2)
    for x, track in ((res.contacts[0], bl), (res.contacts[2], blb)):
        mcon(c, x, res_y)
        c.box("met1", min(x, track) - VIA / 2 - VIA_SIDE, res_y - CUT / 2 - M1_END,
              max(x, track) + VIA / 2 + VIA_SIDE, res_y + CUT / 2 + M1_END)
        via1(c, track, res_y)

    # inverter pfet on the write_en line and the rail's enable pfet
    upper = [(inv_p.l, inv_p.w), (supply.l, supply.w)]
    start = snap(left - inv_n.l / 2 - SD_END)
    row_y = snap(res.y0 - 2 * POLY_OVER - POLY_SPACE - max(inv_p.w, supply.w))
    row = strip(c, "pdiff", start, row_y, upper, regions=[left - inv_p.l / 2 - start, None, None],
                contacts=[CUT / 2 + DIFF_CUT_END, None, None])
    vdd_y = snap(row_y + min(inv_p.w, supply.w) / 2)
    mcon(c, row.contacts[1], vdd_y, CUT / 2 + M1_END, VIA / 2 + VIA_END)
    c.box("met1", row.contacts[1] - CUT / 2 - M1_END, vdd_y - VIA / 2 - VIA_END, tracks.vdd + VIA / 2 + VIA_SIDE,
          vdd_y + VIA / 2 + VIA_END)
    via1(c, tracks.vdd, vdd_y)
    x = res.contacts[1]
    c.box("li", x - CUT / 2, row.lis[2][3] - CUT, x + CUT / 2, res.lis[1][1])

    # write_en_n gate contact under the enable pfet
    pad_x, pad_y = centre(row.gates[1]), snap(row_y - PC_PDIFF - CUT / 2)
    c.box("poly", row.gates[1][0], pad_y, row.gates[1][1], row_y)
    poly_contact(c, pad_x, pad_y)

    # inverter nfets in series, one on each enable line
    n_top = snap(min(row_y - NWELL_OVER - NWELL_NDIFF, pad_y - PC_HALF - POLY_SPACE - POLY_OVER))
    stack = strip(c, "ndiff", start, n_top - inv_n.w, [(inv_n.l, inv_n.w)] * 2,
                  regions=[SD_END, right - left - inv_n.l, SD_END], contacts=[None, False, None])
    c.box("poly", left - inv_p.l / 2, n_top, left + inv_p.l / 2, row_y)
    for x0, x1 in lines:
        c.box("poly", x0, stack.y0 - DIFF_SPACE, x1, stack.y0)
    x = stack.contacts[0]
    c.box("li", x - CUT / 2, stack.lis[0][1], x + CUT / 2, row.lis[0][3])
    c.box("li", x - CUT / 2, pad_y - CUT / 2, pad_x, pad_y + CUT / 2)
    vss_y, vss = snap(n_top - inv_n.w / 2), tracks.mirror(tracks.vss)
    mcon(c, stack.contacts[2], vss_y, CUT / 2 + M1_END, VIA / 2 + VIA_END)
    c.box("met1", vss - VIA / 2 - VIA_SIDE, vss_y - VIA / 2 - VIA_END, stack.contacts[2] + CUT / 2 + M1_END,
          vss_y + VIA / 2 + VIA_END)
    via1(c, vss, vss_y)
    return snap(stack.y0 - DIFF_SPACE), n_top


def write_driver(c, sizes, tracks, top):
    """Restore pair, write stacks and inverters under the array; returns the y of the lowest n tap row."""
    cells = sizes["bsram_write_driver"]
    enable, data = cells["xen_bl"], cells["xdat_bl"]
    inv_n, inv_p = cells["xinv_n"], cells["xinv_p"]
    for name in CELL_FILES["bsram_write_driver"]:
        if cells[name].nf != 1:
            raise NetlistError(f"bsram_write_driver: {name} must have nf=1 to be drawn")
    mid, bl = tracks.mid, tracks.bl

    # write stacks, bitline at each end and vss shared in the middle
    gates = [(enable.l, enable.w), (data.l, data.w), (data.l, data.w), (enable.l, enable.w)]
    height = max(enable.w, data.w)
    left = snap(mid - strip_width(gates) / 2)
    right = snap(left + strip_width(gates))
    lines = ((left + SD_END, left + SD_END + enable.l), (right - SD_END - enable.l, right - SD_END))
    top, n_top = restore_pair(c, cells, tracks, top, lines)
    y0 = snap(top - height)
    row = strip(c, "ndiff", left, y0, gates, contacts=[None, False, None, False, None])
    # One implant over the inverter nfets and the stacks, since their own
    # would meet in a neck narrower than the implant width.
    c.box("nsdm", EDGE - IMPLANT_OVER, y0 - IMPLANT_OVER, tracks.width - EDGE + IMPLANT_OVER,
          n_top + IMPLANT_OVER)
    bl_y = snap(row.lis[0][3] - CUT / 2 - 0.02)
    for x, track in ((row.contacts[0], bl), (row.contacts[4], tracks.mirror(bl))):
        mcon(c, x, bl_y, CUT / 2 + M1_END, VIA / 2 + VIA_END)
        c.box("met1", min(x, track) - VIA / 2 - VIA_SIDE, bl_y - VIA / 2 - VIA_END,
              max(x, track) + VIA / 2 + VIA_SIDE, bl_y + VIA / 2 + VIA_END)
        via1(c, track, bl_y)
    vss_y = snap(y0 + min(enable.w, data.w) / 2)
    mcon(c, mid, vss_y, CUT / 2 + M1_END, VIA / 2 + VIA_END)
    c.box("met1", tracks.vss - VIA / 2 - VIA_SIDE, vss_y - VIA / 2 - VIA_END,
          tracks.mirror(tracks.vss) + VIA / 2 + VIA_SIDE, vss_y + VIA / 2 + VIA_END)
    for x in (tracks.vss, tracks.mirror(tracks.vss)):
        via1(c, x, vss_y)

    # gate contacts and write_en
    centres = [snap((x0 + x1) / 2) for x0, x1 in row.gates]
    pc_y = snap(y0 - PC_DIFF - CUT / 2)
    # The din_n contact sits lower and upright, clear of the vss contact li.
    low_pc = snap(y0 - CUT / 2 - LI_SPACE - PC_HALF)
    # The enable contacts move outward where the gates stand too close for their pads.
    reach = CUT / 2 + PC_POLY + POLY_SPACE + PC_HALF
    enable_x = [snap(min(centres[0], centres[1] - reach)),
                snap(max(centres[3], centres[2] + data.l / 2 + POLY_SPACE + PC_HALF))]
    for index, x, y, flat in ((0, enable_x[0], pc_y, True), (1, centres[1], low_pc, False),
                              (3, enable_x[1], pc_y, True)):
        x0, x1 = row.gates[index]
        c.box("poly", x0, y, x1, y0)
        poly_contact(c, x, y, vertical=not flat)
    for x in enable_x:
        mcon(c, x, pc_y, CUT / 2 + M1_END, CUT / 2 + 0.03)
    c.box("met1", enable_x[0] - CUT / 2 - M1_END, pc_y - CUT / 2 - 0.03,
          enable_x[1] + CUT / 2 + M1_END, pc_y + CUT / 2 + 0.03)
    via1(c, mid, pc_y)
    via2(c, mid, pc_y)
    rail(c, pc_y, tracks.width, "write_en")

    # data inverter on the din gate line of the blb stack
    din_x = centres[2]
    n_top = min(low_pc - CUT / 2 - PC_DIFF, pc_y - CUT / 2 - LI_SPACE)
    if din_x - inv_n.l / 2 - (centres[1] + CUT / 2 + PC_POLY) < POLY_SPACE:
        n_top = min(n_top, low_pc - PC_HALF - POLY_SPACE - POLY_OVER)
    n_top = snap(n_top)
    n_left = snap(din_x - inv_n.l / 2 - SD_END)
    down = strip(c, "ndiff", n_left, n_top - inv_n.w, [(inv_n.l, inv_n.w)])
    p_top = snap(n_top - inv_n.w - NWELL_NDIFF - NWELL_OVER)
    p_left = snap(din_x - inv_p.l / 2 - SD_END)
    pull = strip(c, "pdiff", p_left, p_top - inv_p.w, [(inv_p.l, inv_p.w)])
    din_pc = snap(p_top - inv_p.w - PC_PDIFF - CUT / 2)
    for low, high, width in ((n_top, y0, min(data.l, inv_n.l)), (p_top, n_top - inv_n.w, min(inv_n.l, inv_p.l))):
        c.box("poly", din_x - width / 2, low, din_x + width / 2, high)
    reach = max(inv_p.l, CUT + 2 * PC_POLY) / 2
    c.box("poly", din_x - reach, din_pc, din_x + reach, p_top - inv_p.w - POLY_DIFF)
    poly_contact(c, din_x, din_pc, li_vertical=False)

    # din_n from the inverter to the bl stack gate
    a, b = down.lis[0], pull.lis[0]
    c.box("li", centres[1] - CUT / 2, a[1], centres[1] + CUT / 2, low_pc)
    c.box("li", min(centres[1] - CUT / 2, a[0]), a[1], max(centres[1] + CUT / 2, a[2]), a[3])
    c.box("li", a[0], b[1], a[2], a[3])
    c.box("li", min(a[0], b[0]), b[1], max(a[2], b[2]), b[3])

    # supplies of the inverter
    n_y = snap(n_top - inv_n.w / 2)
    vss = tracks.mirror(tracks.vss)
    mcon(c, down.contacts[1], n_y, CUT / 2 + M1_END, VIA / 2 + VIA_END)
    c.box("met1", down.contacts[1] - CUT / 2 - M1_END, n_y - VIA / 2 - VIA_END, vss + VIA / 2 + VIA_SIDE,
          n_y + VIA / 2 + VIA_END)
    via1(c, vss, n_y)
    p_y = snap(p_top - inv_p.w / 2)
    vdd = tracks.mirror(tracks.vdd)
    mcon(c, pull.contacts[1], p_y, CUT / 2 + M1_END, VIA / 2 + VIA_END)
    c.box("met1", min(vdd, pull.contacts[1]) - VIA / 2 - VIA_SIDE, p_y - VIA / 2 - VIA_END,
          max(vdd, pull.contacts[1]) + CUT / 2 + M1_END, p_y + VIA / 2 + VIA_END)
    via1(c, vdd, p_y)

    # din
    mcon(c, din_x, din_pc, CUT / 2 + M1_END, CUT / 2 + 0.03)
    c.box("met1", min(mid, din_x) - CUT / 2 - M1_END, din_pc - CUT / 2 - 0.03,
          max(mid, din_x) + CUT / 2 + M1_END, din_pc + CUT / 2 + 0.03)
    via1(c, mid, din_pc)
    via2(c, mid, din_pc)
    rail(c, din_pc, tracks.width, "din")

    # n tap, joined to the vdd edge line below
    tap_y = snap(din_pc - VIA / 2 - VIA_END - M1_SPACE - VIA / 2 - VIA_SIDE)
    xs = tap_row(c, "ntap", EDGE, tracks.width - EDGE, tap_y)
    start = EDGE_LINE[1] + M1_SPACE
    for x in xs[::2]:
        if x - CUT / 2 - M1_END >= start:
            c.centred("mcon", x, tap_y, CUT / 2, CUT / 2)
    c.box("met1", start, tap_y - VIA / 2 - VIA_SIDE, tracks.width - EDGE_LINE[0],
          tap_y + VIA / 2 + VIA_SIDE)
    for x in (tracks.vdd, tracks.mirror(tracks.vdd)):
        via1(c, x, tap_y)
    return tap_y


def lane_via(c, x, y):
    mcon(c, x, y)
    via1(c, x, y)


def supply_rail(c, kind, y, tracks, vias=()):
    """A tap row with its met1 rail, joined to the vss line on the left or the vdd line on the right."""
    xs = tap_row(c, kind, EDGE, tracks.width - EDGE, y)
    if kind == "ptap":
        low, high = EDGE_LINE[0], tracks.width - EDGE_LINE[1] - M1_SPACE
    else:
        low, high = EDGE_LINE[1] + M1_SPACE, tracks.width - EDGE_LINE[0]
    for x in xs[::2]:
        if low <= x - CUT / 2 - M1_END and x + CUT / 2 + M1_END <= high:
            c.centred("mcon", x, y, CUT / 2, CUT / 2)
    c.box("met1", low, y - VIA / 2 - VIA_SIDE, high, y + VIA / 2 + VIA_SIDE)
    for x in vias:
        via1(c, x, y)


def island_region(device):
    """A source or drain wide enough to keep its contact li clear of a gate contact on the gate."""
    return up(max(SD_END, 2 * CUT + CUT / 2 + DIFF_CUT_END - device.l / 2))


def island_pair(c, kind, top, devices, mid, outer=0.0):
    """Two single-gate devices mirrored about mid, their inner sides 0.27 apart."""
    left_device, right_device = devices
    out = []
    for device, side in ((left_device, -1), (right_device, 1)):
        parts = [max(outer, island_region(device)), island_region(device)]
        width = sum(parts) + device.l
        if side < 0:
            x0 = snap(mid - DIFF_SPACE / 2 - width)
        else:
            x0 = snap(mid + DIFF_SPACE / 2)
            parts = parts[::-1]
        out.append(strip(c, kind, x0, top - device.w, [(device.l, device.w)], regions=parts,
                         contacts=[CUT / 2 + DIFF_CUT_END, parts[1] - CUT / 2 - DIFF_CUT_END]))
    return out


def centre(span):
    return snap((span[0] + span[1]) / 2)


def gate_columns(mid, upper, lower):
    """x of the first device, the two gates and the end of two gate columns, each shared by an upper and a lower device."""
    lengths = [max(a.l, b.l) for a, b in zip(upper, lower)]
    outer = [max(SD_END, 2 * CUT + CUT / 2 + DIFF_CUT_END - length / 2) for length in lengths]
    even = upper[0].w == upper[1].w and lower[0].w == lower[1].w
    width = sum(outer) + sum(lengths) + (SD_MID if even else SD_JOG)
    x0 = snap(mid - width / 2)
    g1 = snap(x0 + outer[0] + lengths[0] / 2)
    g2 = snap(x0 + width - outer[1] - lengths[1] / 2)
    return x0, g1, g2, snap(x0 + width)


def nand_half(c, kind, y0, x0, x1, g1, g2, left, right):
    regions = [g1 - left.l / 2 - x0, g2 - g1 - (left.l + right.l) / 2, x1 - g2 - right.l / 2]
    return strip(c, kind, x0, y0, [(left.l, left.w), (right.l, right.w)], regions=regions,
                 contacts=[CUT / 2 + DIFF_CUT_END, None, regions[2] - CUT / 2 - DIFF_CUT_END])


def lane_strap(c, x, y, lane, vertical=True):
    """A li contact at (x, y) strapped on met1 across to a met2 lane."""
    mcon(c, x, y, CUT / 2 + M1_END, CUT / 2 + 0.03)
    c.box("met1", min(x, lane) - CUT / 2 - M1_END, y - CUT / 2 - 0.03, max(x, lane) + CUT / 2 + M1_END, y + CUT / 2 + 0.03)
    via1(c, lane, y, vertical=vertical)


def gate_block(c, mid, top, upper, lower, lanes):
    """Two gate columns between an upper and a lower strip, one n and one p.

    upper and lower hold (kind, left device, right device). Each gate is fed
    from its lane at a poly contact in the gap; a lane of None leaves the gate
    to the bar from its neighbour. Returns both strips and the gap's y."""
    x0, g1, g2, x1 = gate_columns(mid, upper[1:], lower[1:])
    high = nand_half(c, upper[0], snap(top - max(d.w for d in upper[1:])), x0, x1, g1, g2, *upper[1:])
    space = {"ndiff": PC_DIFF, "pdiff": PC_PDIFF}
    gap = snap(high.y0 - space[upper[0]] - CUT / 2)
    low_top = snap(gap - CUT / 2 - space[lower[0]])
    low = nand_half(c, lower[0], snap(low_top - max(d.w for d in lower[1:])), x0, x1, g1, g2, *lower[1:])
    for index, (x, lane) in enumerate(zip((g1, g2), lanes)):
        devices = (upper[1 + index], lower[1 + index])
        c.box("poly", x - min(d.l for d in devices) / 2, low.y0 + devices[1].w, x + min(d.l for d in devices) / 2, high.y0)
        if lane is None:
            continue
        # The pad is filled down to the lower strip as wide as the wider gate, so no notch is left beside it.
        poly_contact(c, x, gap)
        lane_strap(c, x, gap, lane)
        half = max(CUT / 2 + PC_POLY, *(d.l / 2 for d in devices))
        c.box("poly", x - half, low.y0 + devices[1].w + POLY_DIFF, x + half, gap)
    if None in lanes:
        c.box("poly", g1 - upper[1].l / 2, gap - CUT / 2 - PC_POLY, g2 + upper[2].l / 2, gap + CUT / 2 + PC_POLY)
    return high, low, gap


def sense_amp(c, sizes, tracks, tap_y):
    """Sense amplifier, output latch and dout driver under the write driver.

    Returns the ends of the vss and bitline tracks and of the two edge lines."""
    cells = sizes["bsram_sense_amp"]
    for name, device in cells.items():
        if device.nf != 1:
            raise NetlistError(f"bsram_sense_amp: {name} must have nf=1 to be drawn")
    mid, width = tracks.mid, tracks.width
    bl, blb = tracks.bl, tracks.mirror(tracks.bl)

    # met2 lanes
    # keep_n takes the middle, between the out_t and out_c gate contacts, so
    # that it crosses neither gate strap and both latch outputs stay matched.
    first = snap(EDGE_LINE[1] + M1_SPACE + CUT / 2 + M1_END + 0.005)
    step = (mid - first) / 3
    lanes = {"out_t": first, "set": snap(first + step), "keep_n": mid, "held": tracks.mirror(first + 2 * step),
             "held_n": tracks.mirror(first + step), "out_c": tracks.mirror(first)}
    if step < VIA / 2 + VIA_SIDE + M2_SPACE + M2_WIDTH / 2:
        raise NetlistError(f"the {width} um column has no room for the output latch lanes")

    # p tap under the write driver, end of the vss tracks
    tap1 = snap(tap_y - CUT / 2 - NWELL_OVER - 0.13 - CUT / 2)
    supply_rail(c, "ptap", tap1, tracks, (tracks.vss, tracks.mirror(tracks.vss)))

    # tail, fingers across the column, sae contact on its left
    tail = cells["xtail"]
    tail_left = snap(mid - tail.w / 2)
    low_region = SD_END + 0.2
    tail_top = snap(tap1 - CUT / 2 - DIFF_SPACE)
    tail_base = snap(tail_top - low_region - tail.l - SD_END)
    rows = transposed_strip(c, "ndiff", tail_base, tail_left, [(tail.l, tail.w)],
                            regions=[low_region, SD_END], contacts=[CUT / 2 + DIFF_CUT_END, None])
    c.box("li", mid - 0.5, rows.contacts[1], mid + 0.5, tap1)
    gate_y = centre(rows.gates[0])
    sae_x = snap(tail_left - PC_DIFF - CUT / 2)
    c.box("poly", sae_x - CUT / 2 - PC_POLY, rows.gates[0][0], tail_left, rows.gates[0][1])
    poly_contact(c, sae_x, gate_y)
    mcon(c, sae_x, gate_y, CUT / 2 + M1_END, CUT / 2 + 0.03)
    c.box("met1", sae_x - CUT / 2 - M1_END, gate_y - CUT / 2 - 0.03, mid, gate_y + CUT / 2 + 0.03)
    via1(c, mid, gate_y, vertical=False)
    via2(c, mid, gate_y)
    rail(c, gate_y, width, "sae")
    tail_y = rows.contacts[0]
    c.label("li", "xsense_tail", mid, tail_y)

    # input pair, bitlines on the gates
    pair = island_pair(c, "ndiff", snap(tail_base - DIFF_SPACE), (cells["xin_t"], cells["xin_c"]), mid)
    for half, outer in ((pair[0], 0), (pair[1], 1)):
        x = half.contacts[outer]
        li = half.lis[outer]
        c.box("li", x - CUT / 2, li[3] - CUT, x + CUT / 2, tail_y + CUT / 2)
        reach = tail_left + 0.5 if outer == 0 else tail_left + tail.w - 0.5
        c.box("li", min(x, reach) - CUT / 2, tail_y - CUT / 2, max(x, reach) + CUT / 2, tail_y + CUT / 2)
    strap_y = snap(tail_base - DIFF_SPACE / 2)
    c.box("met1", EDGE_LINE[0], strap_y - VIA / 2 - VIA_SIDE, tracks.vss + VIA / 2 + VIA_END,
          strap_y + VIA / 2 + VIA_SIDE)
    via1(c, tracks.vss, strap_y)
    pair_bottom = min(half.y0 for half in pair)
    pc_y = snap(pair_bottom - PC_DIFF - CUT / 2)
    for half, track, side in ((pair[0], bl, 1), (pair[1], blb, -1)):
        gate = half.gates[0]
        x = centre(gate)
        c.box("poly", gate[0], pc_y, gate[1], pair_bottom)
        poly_contact(c, x, pc_y, vertical=False, li_vertical=True)
        mcon(c, x, pc_y, CUT / 2 + M1_END, CUT / 2 + 0.03)
        jog = snap(track + side * 0.2)
        c.box("met1", min(x, jog) - VIA / 2 - VIA_SIDE, pc_y - CUT / 2 - 0.03,
              max(x, jog) + VIA / 2 + VIA_SIDE, pc_y + CUT / 2 + 0.03)
        via1(c, jog, pc_y)
        c.box("met2", min(track, jog) - VIA / 2 - VIA_SIDE, pc_y - VIA / 2 - VIA_END,
              max(track, jog) + VIA / 2 + VIA_SIDE, pc_y + VIA / 2 + VIA_END)

    # latch, n half
    # The outer side leaves room for the p half, whose gates share these lines.
    outer = max(island_region(cells[p]) + (cells[p].l - cells[n].l) / 2
                for n, p in (("xlat_nt", "xlat_pt"), ("xlat_nc", "xlat_pc")))
    latch_n = island_pair(c, "ndiff", snap(pc_y - CUT / 2 - PC_POLY - POLY_SPACE - POLY_OVER),
                          (cells["xlat_nt"], cells["xlat_nc"]), mid, up(outer))
    for index, (upper, lower) in enumerate(zip(pair, latch_n)):
        inner = 1 - index
        x = upper.contacts[inner]
        c.box("li", x - CUT / 2, lower.lis[inner][1], x + CUT / 2, upper.lis[inner][3])
        c.label("li", f"xsense_{('x_t', 'x_c')[index]}", x, snap((lower.lis[inner][3] + upper.lis[inner][1]) / 2))

    # cross-coupling, drains outside and gates inside
    n_bottom = min(half.y0 for half in latch_n)
    gate_l, gate_r = centre(latch_n[0].gates[0]), centre(latch_n[1].gates[0])
    out_l, out_r = latch_n[0].contacts[0], latch_n[1].contacts[1]
    y1 = snap(n_bottom - PC_DIFF - CUT / 2)
    y2 = snap(y1 - PC_HALF - LI_SPACE - CUT / 2)
    p_top = snap(min(y2 - CUT / 2 - PC_PDIFF, n_bottom - NWELL_NDIFF - NWELL_OVER))
    up_t, up_c = cells["xlat_pt"], cells["xlat_pc"]
    p_bottom = snap(p_top - max(up_t.w, up_c.w))
    for lower, upper in zip(latch_n, (up_t, up_c)):
        x = centre(lower.gates[0])
        half = min(lower.gates[0][1] - lower.gates[0][0], upper.l) / 2
        c.box("poly", x - half, p_top, x + half, lower.y0)
    poly_contact(c, gate_r, y1)
    poly_contact(c, gate_l, y2)
    c.box("poly", gate_r - CUT / 2 - PC_POLY, y1, gate_r + CUT / 2 + PC_POLY, n_bottom - POLY_DIFF)
    c.box("poly", gate_l - CUT / 2 - PC_POLY, p_top + POLY_DIFF, gate_l + CUT / 2 + PC_POLY, y2)
    c.box("li", out_l - CUT / 2, y1 - CUT / 2, gate_r + CUT / 2, y1 + CUT / 2)
    c.box("li", gate_l - CUT / 2, y2 - CUT / 2, out_r + CUT / 2, y2 + CUT / 2)

    # latch, p half
    left = latch_n[0].regions[0][0]
    regions = [gate_l - up_t.l / 2 - left, gate_r - gate_l - (up_t.l + up_c.l) / 2,
               tracks.mirror(left) - gate_r - up_c.l / 2]
    latch_p = strip(c, "pdiff", left, p_bottom, [(up_t.l, up_t.w), (up_c.l, up_c.w)], regions=regions,
                    contacts=[CUT / 2 + DIFF_CUT_END, None, regions[2] - CUT / 2 - DIFF_CUT_END])
    for x, upper, lower in ((out_l, latch_n[0].lis[0], latch_p.lis[0]), (out_r, latch_n[1].lis[1], latch_p.lis[2])):
        c.box("li", x - CUT / 2, lower[1], x + CUT / 2, upper[3])
    latch_y = snap(p_bottom + min(up_t.w, up_c.w) / 2)
    for x, lane in ((out_l, lanes["out_t"]), (out_r, lanes["out_c"])):
        c.box("li", min(x, lane) - CUT / 2, latch_y - CUT / 2, max(x, lane) + CUT / 2, latch_y + CUT / 2)
        lane_via(c, lane, latch_y)

    # n tap between the latch and the precharge row
    tap2 = snap(p_bottom - DIFF_SPACE - CUT / 2)
    supply_rail(c, "ntap", tap2, tracks)
    c.box("li", mid - CUT / 2, tap2, mid + CUT / 2, latch_p.lis[1][1])

    # precharge of out_t and out_c, vdd shared in the middle
    pre_t, pre_c = cells["xpre_t"], cells["xpre_c"]
    gates = [(pre_t.l, pre_t.w), (pre_c.l, pre_c.w)]
    pre_top = snap(tap2 - CUT / 2 - DIFF_SPACE)
    pre_bottom = snap(pre_top - max(pre_t.w, pre_c.w))
    pre = strip(c, "pdiff", snap(mid - strip_width(gates) / 2), pre_bottom, gates)
    c.box("li", mid - CUT / 2, pre.lis[1][3], mid + CUT / 2, tap2)
    pre_y = snap(pre_bottom + min(pre_t.w, pre_c.w) / 2)
    for x, lane in ((pre.contacts[0], lanes["out_t"]), (pre.contacts[2], lanes["out_c"])):
        c.box("li", min(x, lane) - CUT / 2, pre_y - CUT / 2, max(x, lane) + CUT / 2, pre_y + CUT / 2)
        lane_via(c, lane, pre_y)
    c.spans["matched"] = (pre_bottom, pair_bottom + max(cells["xin_t"].w, cells["xin_c"].w))

    # sae bar under the precharge row
    bar_top = snap(pre_bottom - POLY_OVER)
    sae_y = snap(pre_bottom - PC_HALF - 0.15 - 0.025)
    for x0, x1 in pre.gates:
        c.box("poly", x0, bar_top, x1, pre_bottom)
    c.box("poly", pre.gates[0][0], snap(pre_bottom - PC_HALF - 0.15), pre.gates[1][1], bar_top)
    c.box("poly", mid - PC_HALF, sae_y, mid + PC_HALF, bar_top)
    poly_contact(c, mid, sae_y, vertical=False)
    lane_via(c, mid, sae_y)
    c.box("met2", mid - M2_WIDTH / 2, sae_y, mid + M2_WIDTH / 2, gate_y)

    # p tap under the precharge row
    tap3 = snap(min(sae_y - VIA / 2 - VIA_END - M1_SPACE - VIA / 2 - VIA_SIDE,
                    sae_y - CUT / 2 - PC_POLY - POLY_TAP - CUT / 2,
                    sae_y - CUT / 2 - PC_DIFF - CUT / 2,
                    pre_bottom - NWELL_OVER - 0.13 - CUT / 2))
    supply_rail(c, "ptap", tap3, tracks)

    # set buffer on out_t, xrst and xkeep_nc mirrored on out_c
    a_n, a_p, gap_a = gate_block(c, mid, snap(tap3 - CUT / 2 - DIFF_SPACE),
                                 ("ndiff", cells["xbuf_tn"], cells["xkeep_nc"]),
                                 ("pdiff", cells["xbuf_tp"], cells["xrst"]), (lanes["out_t"], lanes["out_c"]))
    c.box("li", mid - CUT / 2, a_n.lis[1][3], mid + CUT / 2, tap3)
    c.box("li", a_n.contacts[0] - CUT / 2, a_p.lis[0][1], a_n.contacts[0] + CUT / 2, a_n.lis[0][3])
    strap_a = snap(a_p.y0 + min(cells["xbuf_tp"].w, cells["xrst"].w) / 2)
    lane_strap(c, a_p.contacts[0], strap_a, lanes["set"])
    lane_strap(c, a_p.contacts[2], strap_a, lanes["held_n"])
    keep_n_top = snap(a_n.y0 + min(cells["xbuf_tn"].w, cells["xkeep_nc"].w) / 2)
    lane_strap(c, a_n.contacts[2], keep_n_top, lanes["keep_n"])

    # keeper, its two halves cut by set and held
    tap4 = snap(a_p.y0 - DIFF_SPACE - CUT / 2)
    supply_rail(c, "ntap", tap4, tracks)
    c.box("li", mid - CUT / 2, tap4, mid + CUT / 2, a_p.lis[1][1])
    b_p, b_n, gap_b = gate_block(c, mid, snap(tap4 - CUT / 2 - DIFF_SPACE),
                                 ("pdiff", cells["xkeep_pc"], cells["xkeep_pf"]),
                                 ("ndiff", cells["xset"], cells["xkeep_nf"]), (lanes["set"], lanes["held"]))
    c.box("li", b_p.contacts[2] - CUT / 2, b_p.lis[2][3], b_p.contacts[2] + CUT / 2, tap4)
    c.label("li", "xsense_keep_p", b_p.contacts[1], snap(b_p.y0 + b_p.heights[1] / 2))
    lane_strap(c, b_p.contacts[0], snap(b_p.y0 + min(cells["xkeep_pc"].w, cells["xkeep_pf"].w) / 2), lanes["held_n"])
    low = min(cells["xset"].w, cells["xkeep_nf"].w)
    straps = [snap(b_n.y0 + low * 3 / 4), snap(b_n.y0 + low / 4)]
    if straps[0] - straps[1] < VIA / 2 + VIA_END + M1_SPACE + CUT / 2 + 0.03:
        raise NetlistError(f"bsram_sense_amp: a {low} um keeper nfet is too narrow for its two straps")
    lane_strap(c, b_n.contacts[1], straps[0], lanes["held_n"])
    lane_strap(c, b_n.contacts[2], straps[1], lanes["keep_n"])

    # held inverter and dout driver, both on held_n
    tap5 = snap(b_n.y0 - DIFF_SPACE - CUT / 2)
    supply_rail(c, "ptap", tap5, tracks)
    c.box("li", b_n.contacts[0] - CUT / 2, tap5, b_n.contacts[0] + CUT / 2, b_n.lis[0][1])
    c_n, c_p, gap_c = gate_block(c, mid, snap(tap5 - CUT / 2 - DIFF_SPACE),
                                 ("ndiff", cells["xout_n"], cells["xhold_n"]),
                                 ("pdiff", cells["xout_p"], cells["xhold_p"]), (None, lanes["held_n"]))
    c.box("li", mid - CUT / 2, c_n.lis[1][3], mid + CUT / 2, tap5)
    for index in (0, 2):
        x = c_n.contacts[index]
        c.box("li", x - CUT / 2, c_p.lis[index][1], x + CUT / 2, c_n.lis[index][3])
    held_y = snap(c_n.y0 + cells["xhold_n"].w / 2)
    lane_strap(c, c_n.contacts[2], held_y, lanes["held"])
    dout_y = snap(c_p.y0 + cells["xout_p"].w / 2)
    via_stack(c, c_p.contacts[0], dout_y)
    rail(c, dout_y, width, "dout")
    tap6 = snap(c_p.y0 - DIFF_SPACE - CUT / 2)
    supply_rail(c, "ntap", tap6, tracks)
    c.box("li", mid - CUT / 2, tap6, mid + CUT / 2, c_p.lis[1][1])

    # lanes
    ends = {"out_t": (gap_a, latch_y), "out_c": (gap_a, latch_y), "set": (gap_b, strap_a),
            "keep_n": (straps[1], keep_n_top), "held_n": (gap_c, strap_a), "held": (held_y, gap_b)}
    for name, (low, high) in ends.items():
        c.box("met2", lanes[name] - M2_WIDTH / 2, low, lanes[name] + M2_WIDTH / 2, high)
        c.label("met2", f"xsense_{name}", lanes[name], snap((low + high) / 2))
    return {"bl": pc_y, "vss": strap_y, "vss_right": tap1}, tap5, tap6


def column_tracks(sizes, width):
    geometry = cell_geometry(sizes, width)
    bl = snap(EDGE + geometry["leg"] / 2)
    low = bl + 2 * (VIA / 2 + VIA_SIDE) + M2_SPACE
    high = width / 2 - 2 * (VIA / 2 + VIA_SIDE) - M2_SPACE
    slack = high - low - (2 * (VIA / 2 + VIA_SIDE) + M2_SPACE - (VIA / 2 + VIA_SIDE - M2_WIDTH / 2))
    if slack < -1e-6:
        raise NetlistError(f"the {width} um column has no room for its supply tracks")
    slack = max(slack, 0.0)
    return Tracks(width, bl, up(low + slack / 3), snap(high - slack / 3))


def column_width(sizes):
    """The narrowest column that every block of the slice fits."""
    write, amp = sizes["bsram_write_driver"], sizes["bsram_sense_amp"]
    precharge_cells = sizes["bsram_precharge"]
    leg = sizes["bsram_bitcell"]["xax_q"].w
    beside_contact = PC_DIFF + CUT + PC_POLY + POLY_SPACE / 2
    pad = 2 * (VIA / 2 + VIA_SIDE)
    stacks = [(write[name].l, write[name].w) for name in ("xen_bl", "xdat_bl", "xdat_blb", "xen_blb")]
    restore = [(write[name].l, write[name].w) for name in ("xres_bl", "xres_blb")]

    def pair(left, right):
        return sum(2 * island_region(amp[name]) + amp[name].l for name in (left, right)) + DIFF_SPACE + 2 * EDGE

    needs = [
        cell_geometry(sizes)["width"],
        2 * (EDGE + leg / 2 + 3 * (pad + M2_SPACE) - (pad - M2_WIDTH) / 2),
        strip_width(stacks) + 2 * EDGE,
        strip_width(restore) + 2 * EDGE,
        2 * precharge_cells["xpre_bl"].w + DIFF_SPACE + 2 * EDGE,
        sizes["bsram_footer"]["xsleep"].finger + 2 * beside_contact,
        amp["xtail"].w + 2 * beside_contact,
        pair("xin_t", "xin_c"),
        pair("xlat_nt", "xlat_nc"),
        strip_width([(amp[name].l, amp[name].w) for name in ("xpre_t", "xpre_c")]) + 2 * EDGE,
        2 * (EDGE_LINE[1] + M1_SPACE + CUT / 2 + M1_END + 0.005 + 3 * (pad / 2 + M2_SPACE + M2_WIDTH / 2)),
    ]
    for upper, lower in ((("xbuf_tn", "xkeep_nc"), ("xbuf_tp", "xrst")), (("xkeep_pc", "xkeep_pf"), ("xset", "xkeep_nf")),
                         (("xout_n", "xhold_n"), ("xout_p", "xhold_p"))):
        columns = gate_columns(0, [amp[name] for name in upper], [amp[name] for name in lower])
        needs.append(2 * columns[3] + 2 * (EDGE_LINE[1] + M1_SPACE))
    return round(math.ceil(max(needs) / 0.01 - 1e-6) * 0.01, 2)


def draw_slice(sizes, width=0.0):
    width = round(max(width, column_width(sizes)), 2)
    tracks = column_tracks(sizes, width)
    rails = {"vss": (tracks.vss, tracks.mirror(tracks.vss)), "vdd": (tracks.vdd, tracks.mirror(tracks.vdd))}
    cell, plan = bitcell(sizes, width, rails)
    c = Canvas()

    # array
    for row in range(ROWS):
        if row % 2 == 0:
            c.place(cell, 0, row * plan.height)
        else:
            c.place(cell, 0, (row + 1) * plan.height, flip_y=True)
    array_top = ROWS * plan.height

    # periphery
    # The footer keeps a full implant space from the last legs, since a
    # narrower gap leaves slivers of nsdm around the p tap between them.
    footer_base = array_top + CUT / 2 + DIFF_CUT_END + 2 * IMPLANT_OVER + IMPLANT_MIN
    footer_top, vgnd_top, _ = footer(c, sizes, tracks, footer_base)
    top = precharge(c, sizes, tracks, footer_top + NWELL_NDIFF + NWELL_OVER)
    tap_y = write_driver(c, sizes, tracks, -(CUT / 2 + DIFF_CUT_END + DIFF_SPACE))
    ends, vss_end, vdd_end = sense_amp(c, sizes, tracks, tap_y)
    strap_y = ends["vss"]
    c.box("met1", EDGE_LINE[0], vss_end, EDGE_LINE[1], strap_y)
    c.box("met1", width - EDGE_LINE[1], vdd_end, width - EDGE_LINE[0], tap_y)

    # tracks, from via to via
    def span(x):
        ys = [(y0 + y1) / 2 for x0, y0, x1, y1 in c.boxes["via"] if abs((x0 + x1) / 2 - x) < 1e-6]
        return min(ys), max(ys)

    for x, half, low in ((tracks.bl, VIA / 2 + VIA_SIDE, ends["bl"]), (tracks.vss, M2_WIDTH / 2, ends["vss"]),
                         (tracks.vdd, M2_WIDTH / 2, None)):
        for at, bottom in ((x, low), (tracks.mirror(x), ends.get("vss_right", low) if x == tracks.vss else low)):
            first, last = span(at)
            c.box("met2", at - half, first if bottom is None else bottom, at + half, last)
    c.box("met2", tracks.mid - VIA / 2 - VIA_SIDE, plan.vgnd_y, tracks.mid + VIA / 2 + VIA_SIDE, vgnd_top)
    return c, plan, tracks


# ======================================================================
# Labels
# ======================================================================

def label_slice(c, plan, tracks, inner):
    """Ports on metal, and the inner nets that benches probe."""
    for row in range(ROWS):
        y = row * plan.height + plan.wl_y if row % 2 == 0 else (row + 1) * plan.height - plan.wl_y
        box = (0.0, y - CUT / 2, tracks.width, y + CUT / 2)
        c.label("met1", f"wl{row}", tracks.width / 2, y, box)
    for name, x in (("vss", tracks.vss), ("vdd", tracks.vdd)):
        box = (x - M2_WIDTH / 2, -1.0, x + M2_WIDTH / 2, 1.0)
        c.label("met2", name, x, 0.0, box)
    for name, x in (("bl", tracks.bl), ("blb", tracks.mirror(tracks.bl)), ("vgnd", tracks.mid)):
        c.label("met2", name, x, plan.height)
    for row in range(ROWS):
        base, sign = (row * plan.height, 1) if row % 2 == 0 else ((row + 1) * plan.height, -1)
        y = base + sign * plan.q_y
        c.label("li", inner.format(f"xcell{row}", "q"), plan.q_x, y)
        c.label("li", inner.format(f"xcell{row}", "qb"), tracks.mirror(plan.q_x), y)


# ======================================================================
# Command line
# ======================================================================

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--cells", type=pathlib.Path, default=pathlib.Path("cells"))
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/gds/bsram_column.gds"))
    args = parser.parse_args(argv)
    try:
        sizes = read_sizes(args.cells)
        c, plan, tracks = draw_slice(sizes)
    except NetlistError as error:
        print(f"draw_column: {error}", file=sys.stderr)
        return 1
    label_slice(c, plan, tracks, "{}_{}")
    write_gds(c, "bsram_column", args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
