"""vref_pair: the error amplifier's input pair, common-centroid.

Two rows of pfet units, ABBA by column below and BAAB above, a shorted dummy at each row end,
nwell taps on B around and between the columns. Gates strap on met2 between the rows, drains and
the source on met2 outside them, joined by met1 at both ends. Unit count, w and l come from the
leaf. Usage: vref_pair.py ip/vref_pair.spice build/gds/vref_pair.gds
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import add_box, add_pin, new_layout, read_leaf  # noqa: E402

CELL = "vref_pair"
MARKER = {"sky130_fd_pr__pfet_01v8_lvt": "lvtn", "sky130_fd_pr__pfet_01v8": None}

# rules
SD = 0.29                 # source, drain length: licon 0.17 between 0.06 and 0.06
LICON, MCON, VIA = 0.17, 0.17, 0.15
PITCH_CT = 0.5            # contacts along a strip
ENDCAP = 0.15             # poly past diff
HEAD_CT = 0.30            # gate licon from diff
HEAD_MIN = 1.1            # gate head, room for two risers
GAP = 1.1                 # unit to unit, an nwell tap between
WIRE = 0.5                # met2 tracks, met1 end risers
TRACK = 1.0               # track pitch
TAP = 0.41                # ring tap, licon with 0.12 around
RING_GAP = 1.0            # ring to risers, risers to dummies


def snap(x, grid=0.005):
    return round(x / grid) * grid


def sides(spice):
    """Ports, model, w, l and the unit count a side, from the leaf; fails unless it is a matched pair."""
    ports, devices = read_leaf(spice, CELL)
    if len(ports) != 6:
        raise SystemExit(f"{spice}: {CELL} needs ports D1 D2 S INP INN B in that order, found {ports}")
    d1, d2, s, g1, g2, b = ports
    models = {d.model for d in devices}
    sizes = {(d.params.get("w"), d.params.get("l"), d.params.get("m", 1), d.params.get("nf", 1)) for d in devices}
    if len(models) != 1 or models.pop() not in MARKER or len(sizes) != 1:
        raise SystemExit(f"{spice}: one pfet model and one size expected, found {sorted({d.model for d in devices})}, "
                         f"{sorted(sizes)}")
    w, l, m, nf = sizes.pop()
    if m != 1 or nf != 1:
        raise SystemExit(f"{spice}: draw units as separate devices, without m or nf")
    count = {(d1, g1): 0, (d2, g2): 0}
    for d in devices:
        drain, gate, source, bulk = d.nodes
        if source != s or bulk != b or (drain, gate) not in count:
            raise SystemExit(f"{spice}: {d.name} {d.nodes} is on neither side")
        count[drain, gate] += 1
    n1, n2 = count.values()
    if n1 != n2 or n1 % 2:
        raise SystemExit(f"{spice}: sides of {n1} and {n2} units; need an equal, even count")
    return ports, devices[0].model, w, l, n1


def contacts(lo, hi, size, margin, pitch=PITCH_CT):
    """Lower edges of contacts spread over [lo + margin, hi - margin], centred."""
    room = hi - lo - 2 * margin - size
    count = max(1, int(room / pitch + 1e-9) + 1)
    start = lo + (hi - lo - size - (count - 1) * pitch) / 2
    return [snap(start + i * pitch) for i in range(count)]


class Pair:
    def __init__(self, ports, model, w, l, n):
        self.layout, self.top = new_layout(CELL)
        self.d1, self.d2, self.s, self.g1, self.g2, self.b = ports
        self.model, self.w, self.l, self.n = model, w, l, n
        self.unit_x = SD + l + SD
        self.head = max(l, HEAD_MIN)
        self.rise = max(0.3, self.head / 4)    # gate riser off the gate's centre, lower row left
        self.pitch = snap(self.unit_x + GAP)

    def box(self, name, x1, y1, x2, y2):
        add_box(self.top, self.layout, name, snap(x1), snap(y1), snap(x2), snap(y2))

    def cuts(self, name, x1, y1, x2, y2, size, margin):
        """Cuts of one size spread along a strip, x or y, whichever is longer."""
        if x2 - x1 >= y2 - y1:
            for x in contacts(x1, x2, size, margin):
                self.box(name, x, (y1 + y2 - size) / 2, x + size, (y1 + y2 + size) / 2)
        else:
            for y in contacts(y1, y2, size, margin):
                self.box(name, (x1 + x2 - size) / 2, y, (x1 + x2 + size) / 2, y + size)

    def via(self, x, y):
        """via1 at a met1 riser meeting a met2 track."""
        self.box("via", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def unit(self, x0, y0, flip, source_left, nets):
        """One MOS, diff at (x0, y0); flip puts the gate head below, facing the middle channel.

        nets: (source, drain, gate); B for a dummy, which is tied on li instead of met1.
        Returns the met1 source and drain strips' x centres and the gate risers' x.
        """
        w, l = self.w, self.l
        dummy = nets[0] == self.b
        ys = (lambda y: y0 + w - y) if flip else (lambda y: y0 + y)

        def lbox(name, x1, y1, x2, y2):
            self.box(name, x0 + x1, ys(y1), x0 + x2, ys(y2))

        xg = SD + l / 2
        lbox("diff", 0, 0, self.unit_x, w)
        lbox("poly", SD, -ENDCAP, SD + l, w + HEAD_CT)
        # gate head with its contact row
        h0, h1 = xg - self.head / 2, xg + self.head / 2
        lbox("poly", h0, w + ENDCAP, h1, w + HEAD_CT + LICON + 0.08)
        lbox("npc", h0 + 0.05, w + HEAD_CT - 0.1, h1 - 0.05, w + HEAD_CT + LICON + 0.1)
        for x in contacts(h0, h1, LICON, 0.15):
            lbox("licon1", x, w + HEAD_CT, x + LICON, w + HEAD_CT + LICON)
            if not dummy:
                lbox("mcon", x, w + HEAD_CT, x + MCON, w + HEAD_CT + MCON)
        cx = contacts(h0, h1, LICON, 0.15)
        lbox("li1", cx[0] - 0.08, w + HEAD_CT, cx[-1] + LICON + 0.08, w + HEAD_CT + LICON)
        if not dummy:
            lbox("met1", cx[0] - 0.06, w + HEAD_CT - 0.06, cx[-1] + MCON + 0.06, w + HEAD_CT + LICON + 0.06)
        # source and drain strips
        strips = []
        ys_ct = contacts(0, w, LICON, 0.1)
        for x in (0.06, self.unit_x - 0.06 - LICON):
            for y in ys_ct:
                lbox("licon1", x, y, x + LICON, y + LICON)
                if not dummy:
                    lbox("mcon", x, y, x + MCON, y + MCON)
            lbox("li1", x, ys_ct[0] - 0.08, x + LICON, ys_ct[-1] + LICON + 0.08)
            if not dummy:
                lbox("met1", x - 0.06, ys_ct[0] - 0.06, x + LICON + 0.06, ys_ct[-1] + LICON + 0.06)
            strips.append(x0 + x + LICON / 2)
        if dummy:
            # all terminals on li
            outer = 0 if source_left else 1
            xo = (0.06, self.unit_x - 0.06 - LICON)[outer]
            lbox("li1", 0.06, -0.65, self.unit_x - 0.06, -0.4)
            for x in (0.06, self.unit_x - 0.06 - LICON):
                lbox("li1", x, -0.65, x + LICON, ys_ct[0])
            lbox("li1", xo, ys_ct[-1], xo + LICON, w + HEAD_CT + LICON)
            lbox("li1", min(xo, cx[0]), w + HEAD_CT, max(xo + LICON, cx[-1] + LICON), w + HEAD_CT + LICON)
            return None
        s_x, d_x = strips if source_left else strips[::-1]
        return s_x, d_x, (x0 + xg + (self.rise if flip else -self.rise))

    def draw(self):
        w, n = self.w, self.n
        b = self.b
        # x: ring, risers, dummy, units, dummy, risers, ring
        riser0 = TAP + RING_GAP + WIRE / 2
        x_first = TAP + RING_GAP + 3 * TRACK - (TRACK - WIRE) + RING_GAP
        cols = n + 2
        x_last = x_first + (cols - 1) * self.pitch + self.unit_x
        width = x_last + x_first
        # y: ring, channel, row, gate channel, row, channel, ring
        outer = 3 * TRACK + 0.15 + RING_GAP       # diff edge to ring
        y1 = TAP + outer
        mid = y1 + w + HEAD_CT + LICON + 0.06 + 0.3 + TRACK
        y2 = 2 * mid - y1 - w
        height = y2 + w + outer + TAP
        x_mid = width / 2

        # tracks, drains swapped between channels
        low = {self.s: y1 - 0.9, self.d1: y1 - 1.9, self.d2: y1 - 2.9}
        high = {self.s: y2 + w + 0.9, self.d2: y2 + w + 1.9, self.d1: y2 + w + 2.9}
        middle = {self.g1: mid - TRACK / 2, self.g2: mid + TRACK / 2}
        risers = {}
        for k, net in enumerate((self.d1, self.s, self.d2)):
            risers[net] = (riser0 + k * TRACK, width - riser0 - k * TRACK)

        sides = {"A": (self.d1, self.g1), "B": (self.d2, self.g2)}
        for row, (y0, flip, track) in enumerate(((y1, False, low), (y2, True, high))):
            for col in range(cols):
                x0 = x_first + col * self.pitch
                if col in (0, cols - 1):
                    self.unit(x0, y0, flip, col == 0, (b, b, b))
                    continue
                j = col - 1
                side = "A" if (j % 4 in (0, 3)) == (row == 0) else "B"
                drain, gate = sides[side]
                s_x, d_x, g_x = self.unit(x0, y0, flip, j % 2 == 0, (self.s, drain, gate))
                # source, drain down to tracks
                edge = y0 + w / 2
                for x, net in ((s_x, self.s), (d_x, drain)):
                    yt = track[net]
                    self.box("met1", x - SD / 2, edge, x + SD / 2, yt + (0.25 if flip else -0.25))
                    self.via(x, yt)
                # gate riser
                head = y0 - HEAD_CT if flip else y0 + w + HEAD_CT
                yt = middle[gate]
                self.box("met1", g_x - SD / 2, head, g_x + SD / 2, yt + (-0.25 if flip else 0.25))
                self.via(g_x, yt)

        # met2 tracks
        tracks = [(net, risers[net][0] - WIRE / 2, risers[net][1] + WIRE / 2, yt)
                  for net, yt in list(low.items()) + list(high.items())]
        tracks += [(net, x_first, x_last, yt) for net, yt in middle.items()]
        for net, xa, xb, yt in tracks:
            self.box("met2", xa, yt - WIRE / 2, xb, yt + WIRE / 2)
        # end risers
        for net, xs in risers.items():
            for x in xs:
                self.box("met1", x - WIRE / 2, low[net] - WIRE / 2, x + WIRE / 2, high[net] + WIRE / 2)
                self.via(x, low[net])
                self.via(x, high[net])

        # tap ring on B
        for x1, y1_, x2, y2_ in ((0, 0, width, TAP), (0, height - TAP, width, height),
                                 (0, 0, TAP, height), (width - TAP, 0, width, height)):
            self.box("tap", x1, y1_, x2, y2_)
            self.box("li1", x1, y1_, x2, y2_)
        for x1, y1_, x2, y2_ in ((0, 0, width, TAP), (0, height - TAP, width, height),
                                 (0, TAP + 0.2, TAP, height - TAP - 0.2),
                                 (width - TAP, TAP + 0.2, width, height - TAP - 0.2)):
            self.cuts("licon1", x1, y1_, x2, y2_, LICON, 0.12)
        self.box("nsdm", -0.125, -0.125, width + 0.125, TAP + 0.125)
        self.box("nsdm", -0.125, height - TAP - 0.125, width + 0.125, height + 0.125)
        self.box("nsdm", -0.125, -0.125, TAP + 0.125, height + 0.125)
        self.box("nsdm", width - TAP - 0.125, -0.125, width + 0.125, height + 0.125)
        for y in (0, height - TAP):
            self.box("met1", 0, y, width, y + TAP)
            self.cuts("mcon", 0, y, width, y + TAP, MCON, 0.3)
        # dummies to the ring
        for y0, flip in ((y1, False), (y2, True)):
            ya, yb = (y0 + w + 0.4, y0 + w + 0.65) if flip else (y0 - 0.65, y0 - 0.4)
            self.box("li1", TAP / 2, ya, x_first + self.unit_x - 0.06, yb)
            self.box("li1", x_last - self.unit_x + 0.06, ya, width - TAP / 2, yb)

        # column taps, LU.3
        for col in range(cols - 1):
            xt = x_first + col * self.pitch + self.unit_x + GAP / 2
            self.box("tap", xt - TAP / 2, 0, xt + TAP / 2, height)
            self.box("li1", xt - TAP / 2, 0, xt + TAP / 2, height)
            self.box("nsdm", xt - TAP / 2 - 0.125, 0, xt + TAP / 2 + 0.125, height)
            self.cuts("licon1", xt - TAP / 2, TAP + 0.2, xt + TAP / 2, height - TAP - 0.2, LICON, 0.12)

        # implants, well, vt marker
        xa, xb = x_first, x_last
        ya, yb = y1, y2 + w
        for col in range(cols):
            x0 = x_first + col * self.pitch
            for y0 in (y1, y2):
                self.box("psdm", x0 - 0.125, y0 - 0.125, x0 + self.unit_x + 0.125, y0 + w + 0.125)
        if MARKER[self.model]:
            self.box(MARKER[self.model], xa - 0.4, ya - 0.4, xb + 0.4, yb + 0.4)
        self.box("nwell", -0.18, -0.18, width + 0.18, height + 0.18)

        # ports
        for net, xa, xb, yt in tracks:
            if yt < y2:
                add_pin(self.top, self.layout, "met2", net, snap(xa), snap(yt - WIRE / 2), snap(xa + 1),
                        snap(yt + WIRE / 2))
        add_pin(self.top, self.layout, "met1", b, snap(x_mid - 1), 0, snap(x_mid + 1), TAP)
        return self.layout


def main():
    spice, gds = sys.argv[1], sys.argv[2]
    layout = Pair(*sides(spice)).draw()
    Path(gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(gds)


if __name__ == "__main__":
    main()
