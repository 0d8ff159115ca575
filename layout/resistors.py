# ------------------------------------------------------------------------------
#  resistors.py    layout of R_PTAT and R_BE with its trim segments
# ------------------------------------------------------------------------------
# R_PTAT's four units sit at slots 6, 14, 22 and 30 of the 35-unit row, so R_PTAT
# and R_BE share their centroid at slot 18. The kit's rppd PCell draws EXTBlock
# over body and heads itself; b stays 0.

import os

import klayout.db as db

OUT = globals().get("out") or os.environ.get("OUT") or "build/layout/resistors.gds"

ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("resistors")

M1, M2, V1 = ly.layer(8, 0), ly.layer(10, 0), ly.layer(19, 0)
ACT, PSD, CONT = ly.layer(1, 0), ly.layer(14, 0), ly.layer(6, 0)
M1T, M2T = ly.layer(8, 25), ly.layer(10, 25)

W = 3.0            # body width of every segment (um)
L = 148.0          # unit length
PITCH = 4.0        # column pitch: 3.4 um of SalBlock and a 0.6 um gap
GAP = 2.22         # body to body along a stacked column: 1.0 um between pSD
HEAD_IN, HEAD_OUT = 0.13, 0.43   # the PCell's Metal1 head, beyond each body end
PLATE = 1.2        # Metal1 of a join between neighbours, beyond the head
# Metal2 tracks (centre, width): T1 for R_BE, T2 for R_PTAT, above and below.
T1_TOP, T2_TOP = L + 3.0, L + 6.25
T1_BOT, T2_BOT = -3.0, -6.25
T1_W, T2_W = 2.5, 3.0
STUB = W - 0.04    # Metal1 stubs are as wide as the head
VIA, VIA_PITCH, VIA_IN = 0.19, 0.48, 0.1   # Via1 arrays: 0.29 um apart
RING_TOP, RING_BOT = L + 10.0, -10.0
WIDTH = {T1_TOP: T1_W, T1_BOT: T1_W, T2_TOP: T2_W, T2_BOT: T2_W}

# The sign-off extraction is capacitance only, so it cannot see the wiring in
# series with the units. The joins are therefore wide and every join to Metal2
# takes a Via1 array. A first cut of 0.5 um wires with single vias put about
# 120 Ohm into R_PTAT, alpha -0.19 % (Magic "rc", typical); these joins leave
# -0.014 % (doc/notes/resistors_wiring.md). One trim step is 0.1 %.


def um(v):
    return int(round(v * 1000))


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def label(layer, text, x, y):
    top.shapes(layer).insert(db.Text(text, db.Trans(um(x), um(y))))


pcells = {}


def rppd(length):
    key = f"{length:g}u"
    if key not in pcells:
        cell = ly.create_cell("rppd", "SG13_dev", {"w": f"{W:g}u", "l": key, "b": "0"})
        if cell is None:
            raise SystemExit("the rppd PCell is missing: set KLAYOUT_PATH to the kit's klayout folder")
        pcells[key] = cell
    return pcells[key]


class Segment:
    """One placed rppd: body from (x, y) to (x + W, y + length)."""

    def __init__(self, slot, y, length):
        self.x, self.y, self.length = slot * PITCH, y, length
        top.insert(db.CellInstArray(rppd(length).cell_index(), db.Trans(um(self.x), um(self.y))))

    @property
    def cx(self):
        return self.x + W / 2

    def head(self, end):
        """(y_low, y_high) of the Metal1 head at 'top' or 'bot'."""
        if end == "top":
            return self.y + self.length + HEAD_IN, self.y + self.length + HEAD_OUT
        return self.y - HEAD_OUT, self.y - HEAD_IN

    def stub(self, end, to_y, via=True):
        """Metal1 from the head straight out to the track at to_y, with a Via1 array there."""
        lo, hi = self.head(end)
        half = WIDTH.get(to_y, 0.5) / 2
        start, stop = (lo, to_y + half) if end == "top" else (hi, to_y - half)
        x1, x2 = self.cx - STUB / 2, self.cx + STUB / 2
        box(M1, x1, start, x2, stop)
        if via:
            vias(x1, to_y - half, x2, to_y + half)


def vias(x1, y1, x2, y2):
    """As many Via1 as fit in the box, VIA_IN inside its edges."""
    nx = int((x2 - x1 - 2 * VIA_IN - VIA) / VIA_PITCH) + 1
    ny = int((y2 - y1 - 2 * VIA_IN - VIA) / VIA_PITCH) + 1
    x0 = (x1 + x2) / 2 - (nx - 1) * VIA_PITCH / 2
    y0 = (y1 + y2) / 2 - (ny - 1) * VIA_PITCH / 2
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * VIA_PITCH, y0 + j * VIA_PITCH
            box(V1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def track(y, x1, x2, text=None):
    """Metal2 from stub to stub, as wide as the stubs at its ends."""
    half = WIDTH[y] / 2
    box(M2, min(x1, x2) - STUB / 2, y - half, max(x1, x2) + STUB / 2, y + half)
    if text:
        label(M2T, text, (x1 + x2) / 2, y)


def over(a, b, end, y, text=None):
    """a and b joined at one end over a Metal2 track at height y."""
    a.stub(end, y)
    b.stub(end, y)
    track(y, a.cx, b.cx, text)


def beside(a, b, end, text=None):
    """Neighbours in one row joined across their heads on Metal1."""
    lo, hi = a.head(end)
    lo, hi = (lo, hi + PLATE) if end == "top" else (lo - PLATE, hi)
    box(M1, a.x + 0.02, lo, b.x + W - 0.02, hi)
    if text:
        label(M1T, text, (a.cx + b.cx) / 2, (lo + hi) / 2)


def stacked(upper, lower, text=None):
    """Segments of one column joined, the upper's bottom head to the lower's top head."""
    box(M1, upper.x + 0.02, lower.head("top")[0], upper.x + W - 0.02, upper.head("bot")[1])
    if text:
        label(M1T, text, upper.cx, (lower.y + lower.length + upper.y) / 2)


# ------------------------------------------------------------------------------
#  Unit array
# ------------------------------------------------------------------------------
PTAT_SLOTS = [6, 14, 22, 30]
units = {slot: Segment(slot, 0.0, L) for slot in range(0, 37)}
dummies = [units[0], units[36]]
r_be = [units[s] for s in range(1, 36) if s not in PTAT_SLOTS]
assert len(r_be) == 31

# R_BE: rbe_top at the top of its first unit; unit k runs top to bottom for
# even k, bottom to top for odd k, so unit k and k + 1 meet at k's far end.
for k in range(30):
    a, b = r_be[k], r_be[k + 1]
    end = "bot" if k % 2 == 0 else "top"
    if b.x - a.x == PITCH:
        beside(a, b, end)
    else:
        over(a, b, end, T1_BOT if end == "bot" else T1_TOP)
first = r_be[0]
first.stub("top", T1_TOP, via=False)
label(M1T, "rbe_top", first.cx, T1_TOP)

# R_PTAT: node_bp at the top of slot 30, then 30 -> 22 -> 14 -> 6 -> head.
p30, p22, p14, p6 = (units[s] for s in (30, 22, 14, 6))
head = Segment(-1, L - 1.33, 1.33)
over(p30, p22, "bot", T2_BOT)
over(p22, p14, "top", T2_TOP)
over(p14, p6, "bot", T2_BOT)
over(p6, head, "top", T2_TOP)
p30.stub("top", T2_TOP)
track(T2_TOP, p30.cx, p30.cx, "node_bp")
head.stub("bot", L - 6.0, via=False)
label(M1T, "line_b", head.cx, L - 6.0)

# ------------------------------------------------------------------------------
#  Trim string: tap6 (bottom of the last R_BE unit) .. tap1 .. vss
# ------------------------------------------------------------------------------
trim5 = Segment(37, (L - 151.6) / 2, 151.6)
over(r_be[-1], trim5, "bot", T1_BOT, "tap6")
y_top = trim5.y + trim5.length
column = []
for length in (75.65, 37.69, 18.71, 9.22, 4.47):
    column.append(Segment(38, y_top - length, length))
    y_top -= length + GAP
beside(trim5, column[0], "top", "tap5")
for upper, lower, name in zip(column, column[1:], ("tap4", "tap3", "tap2", "tap1")):
    stacked(upper, lower, name)

# ------------------------------------------------------------------------------
#  vss: substrate tie strips, Metal1 sides, dummies and the end of the string
# ------------------------------------------------------------------------------
x_left = head.x - 1.9
x_right = column[0].x + W + 1.9


def tie_strip(y):
    """ptap strip along y: Activ 0.6 um high in pSD, a row of contacts, Metal1."""
    box(ACT, x_left, y - 0.3, x_right, y + 0.3)
    box(PSD, x_left - 0.1, y - 0.4, x_right + 0.1, y + 0.4)
    box(M1, x_left, y - 0.4, x_right, y + 0.4)
    n = int((x_right - x_left - 0.4) / 0.5)
    for i in range(n + 1):
        x = x_left + 0.2 + 0.08 + i * 0.5
        if x + 0.08 <= x_right - 0.2:
            box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


tie_strip(RING_TOP)
tie_strip(RING_BOT)
box(M1, x_left, RING_BOT, x_left + 0.8, RING_TOP)
box(M1, x_right - 0.8, RING_BOT, x_right, RING_TOP)
label(M1T, "vss", (x_left + x_right) / 2, RING_BOT)

for dummy in dummies:
    dummy.stub("top", RING_TOP, via=False)
    dummy.stub("bot", RING_BOT, via=False)
column[-1].stub("bot", RING_BOT, via=False)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
b = top.dbbox()
print(f"resistors: {b.width():.2f} x {b.height():.2f} um, {b.width() * b.height():.0f} um2 -> {OUT}")
