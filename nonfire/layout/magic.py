import math

GRID = 0.005

PLACE = """proc place {name gencell x y orient args} {
    box 0 0 0 0
    magic::gencell sky130::$gencell $name {*}$args
    set cell [instance list celldef $name]
    delete
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
}"""

# GENERATOR GEOMETRY
# Offsets below are those of the kit's device generators in sky130A.tcl.
RES_PITCH = 0.83            # res_xhigh_po_0p35 w plus 0.48
RES_GUARD = 1.13            # guard ring centre lines beyond the strips
CAP_OFFSET = 0.73           # cap centre from cell origin, turned 180
PAD_HALF = 0.115            # contact pad half width on metal1
SHORT = 0.26                # fingers below this length get stretched


def grid(value):
    return math.floor(value / GRID + 0.5) * GRID


def snap(value):
    return f"{grid(value):.3f}"


def halve(value):
    """Half a drawn size, rounded up to the grid as the kit's generators do."""
    return math.ceil(value / 2 / GRID - 1e-6) * GRID


class Script:
    def __init__(self, header):
        self.lines = [header]

    def say(self, line):
        self.lines.append(line)

    def paint(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.say(f"box {snap(x0)}um {snap(y0)}um {snap(x1)}um {snap(y1)}um")
        self.say(f"paint {layer}")

    def square(self, layer, x, y, half):
        x, y = grid(x), grid(y)
        self.paint(layer, x - half, y - half, x + half, y + half)

    def wire(self, layer, points, width=0.2):
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.paint(layer, min(xa, xb) - half, min(ya, yb) - half,
                       max(xa, xb) + half, max(ya, yb) + half)

    def mcon(self, x, y):
        self.square("mcon", x, y, 0.085)
        self.square("metal1", x, y, 0.145)

    def via1(self, x, y):
        self.square("metal1", x, y, 0.16)
        self.square("metal2", x, y, 0.16)
        self.square("via1", x, y, 0.13)

    def via2(self, x, y):
        self.square("metal2", x, y, 0.185)
        self.square("metal3", x, y, 0.185)
        self.square("via2", x, y, 0.14)

    def via3(self, x, y):
        self.square("metal3", x, y, 0.25)
        self.square("metal4", x, y, 0.19)
        self.square("via3", x, y, 0.16)

    def tap(self, kind, x0, y0, x1, y1):
        diff, contact = ("nsd", "nsc") if kind == "n" else ("psd", "psc")
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        along_x = x1 - x0 > y1 - y0
        self.paint(diff, x0 - 0.185, y0 - 0.185, x1 + 0.185, y1 + 0.185)
        self.paint("locali", x0 - 0.085, y0 - 0.085, x1 + 0.085, y1 + 0.085)
        if along_x:
            self.paint(contact, x0 + 0.215, y0 - 0.085, x1 - 0.215, y1 + 0.085)
        else:
            self.paint(contact, x0 - 0.085, y0 + 0.215, x1 + 0.085, y1 - 0.215)

    def ring(self, kind, x0, y0, x1, y1):
        self.tap(kind, x0, y0, x1, y0)
        self.tap(kind, x0, y1, x1, y1)
        self.tap(kind, x0, y0, x0, y1)
        self.tap(kind, x1, y0, x1, y1)

    def label(self, name, layer, x, y):
        self.square(layer, x, y, 0.1)
        self.say(f"label {name} c {layer}")
        self.say("port make")

    def text(self):
        return "\n".join(self.lines) + "\n"


class Mos:
    """A generated fet, placed by its gate centre."""

    def __init__(self, kind, x, y, w, l, nf=1, top=1, bottom=1):
        self.kind, self.x, self.y, self.w, self.l, self.nf = kind, x, y, w, l, nf
        self.top, self.bottom = top, bottom
        # The kit's generator alternates the gate contacts of fingers shorter than
        # SHORT, so such fingers are drawn at its pitch with every contact in place.
        self.stretch = nf > 1 and l < SHORT
        self.pitch = (SHORT if self.stretch else 2 * halve(l)) + 0.29
        self.pad = halve(w) + (0.32 if kind == "pfet" else 0.275)
        self.reach = max(halve(l) - 0.02, 0.145)
        self.shift = 0.18 if kind == "pfet" else 0.155

    def contact(self, j):
        return self.x + (j - self.nf / 2) * self.pitch

    def gate(self, j):
        return self.x + (j + 0.5 - self.nf / 2) * self.pitch

    def half(self):
        return (self.nf * self.pitch + 0.29) / 2

    def place(self, script, name):
        origin = self.y + self.shift * (self.top - self.bottom)
        stretch = f" min_effl {SHORT} min_allc 0" if self.stretch else ""
        script.say(f"place {name} sky130_fd_pr__{self.kind}_01v8 {snap(self.x)} {snap(origin)} 0"
                   f" w {self.w} l {self.l} nf {self.nf} guard 0 topc {self.top} botc {self.bottom}"
                   f"{stretch}")

    def strip(self, script, side, extra=()):
        y = self.y + side * self.pad
        xs = [self.gate(0) - self.reach, self.gate(self.nf - 1) + self.reach]
        xs += [x + s * PAD_HALF for x in extra for s in (-1, 1)]
        script.paint("metal1", min(xs), y - 0.115, max(xs), y + 0.115)
        return y

    def extend(self, script, j, y):
        x = self.contact(j)
        edge = self.y + (halve(self.w) if y > self.y else -halve(self.w))
        script.paint("metal1", x - PAD_HALF, edge, x + PAD_HALF, y)


def fingers(drains):
    """Split fingers, named by drain net, into devices that share drains."""
    devices = []
    for net in drains:
        last = devices[-1] if devices else None
        if last is not None and (len(last) % 2 or last[-1] == net):
            last.append(net)
        else:
            devices.append([net])
    return devices
