import re
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import add_pin, layer, new_layout, read_leaf  # noqa: E402
from common import add_box as _add_box  # noqa: E402

CELL = "vref_res"
MODEL = "sky130_fd_pr__res_xhigh_po"
DUMMY = "rdum"

# unit, um
GAP = 0.50        # poly resistor to poly, poly.9
HEAD = 2.20       # poly past the marker: xpc reaches 2.16 past the body
SLOT_W, SLOT_L = 0.19, 2.00   # licon on a poly resistor, licon.1b/c
SLOT_SPACE = 0.51             # long edges facing, licon.2c
SLOT_IN = 0.10                # slot from marker edge and poly end
URPM_EN, NPC_EN, PSDM_EN = 0.20, 0.10, 0.12
MCON, MCON_SPACE = 0.17, 0.19

# wiring
WIRE = 0.40       # met1 drops and met2 tracks
VIA = 0.15
PITCH = 0.80      # track to track
ROW_GAP = 1.00    # heads to first track
RING = 0.50       # p-tap guard ring on li and met1
RING_GAP = 1.00


def snap(v):
    return round(v / 0.005) * 0.005


def add_box(cell, layout, name, x1, y1, x2, y2):
    _add_box(cell, layout, name, snap(x1), snap(y1), snap(x2), snap(y2))


def group_of(name):
    match = re.fullmatch(r"x?(.+?)_\d+", name, re.IGNORECASE)
    if not match:
        raise SystemExit(f"{CELL}: unit {name} has no trailing _N")
    return match.group(1).lower()


def units_of(devices):
    units, widths, subs = [], set(), set()
    for dev in devices:
        if dev.model != MODEL:
            raise SystemExit(f"{CELL}: {dev.name} is a {dev.model}, not a {MODEL}")
        if len(dev.nodes) != 3 or "w" not in dev.params or "l" not in dev.params:
            raise SystemExit(f"{CELL}: {dev.name} needs three nodes, w and l")
        widths.add(round(dev.params["w"], 4))
        subs.add(dev.nodes[2])
        units.append(dict(name=dev.name, group=group_of(dev.name), a=dev.nodes[0], b=dev.nodes[1],
                          w=dev.params["w"], l=dev.params["l"]))
    if len(widths) != 1:
        raise SystemExit(f"{CELL}: units of more than one width: {sorted(widths)}")
    if len(subs) != 1:
        raise SystemExit(f"{CELL}: bodies on more than one net: {sorted(subs)}")
    for u in units:
        if u["group"] == DUMMY and u["a"] != u["b"]:
            raise SystemExit(f"{CELL}: dummy {u['name']} is not shorted")
    return units, widths.pop(), subs.pop()


def order(units):
    # dummies at both ends, each group mirrored about the centre, odd units in the middle
    groups = defaultdict(list)
    for u in units:
        groups[u["group"]].append(u)
    dummies = groups.pop(DUMMY, [])
    half, middle = [], []
    for rank, (name, members) in enumerate(groups.items()):
        members = sorted(members, key=lambda u: -u["l"])
        pairs = [(members[2 * k], members[2 * k + 1]) for k in range(len(members) // 2)]
        # spread each group's pairs evenly along the half row
        half += [((k + 0.5) / len(pairs), rank, p) for k, p in enumerate(pairs)]
        if len(members) % 2:
            middle.append((len(members), members[-1]))
    half.sort(key=lambda t: (t[0], t[1]))
    # odd units: the smallest group nearest the centre
    middle.sort(key=lambda t: t[0])
    mid = []
    for k, (_, u) in enumerate(middle):
        if k % 2:
            mid.insert(0, u)
        else:
            mid.append(u)
    core = [p[0] for _, _, p in half] + mid + [p[1] for _, _, p in reversed(half)]
    left = len(dummies) // 2
    return dummies[:left] + core + dummies[left:]


def sides(units, sub):
    # a side for each net, so that every unit has one end up and one down
    both = {sub} | {u["a"] for u in units if u["a"] == u["b"]}
    while True:
        adj = defaultdict(set)
        for u in units:
            if u["a"] not in both and u["b"] not in both:
                adj[u["a"]].add(u["b"])
                adj[u["b"]].add(u["a"])
        side, clash, comps = {}, None, []
        for start in adj:
            if start in side:
                continue
            side[start], todo, comp = 0, [start], [start]
            while todo and clash is None:
                net = todo.pop()
                for other in adj[net]:
                    if other not in side:
                        side[other] = 1 - side[net]
                        todo.append(other)
                        comp.append(other)
                    elif side[other] == side[net]:
                        clash = other
                        break
            comps.append(comp)
        if clash is None:
            break
        both.add(clash)
    # balance heads between top and bottom, component by component
    load = [0, 0]
    heads = defaultdict(int)
    for u in units:
        heads[u["a"]] += 1
        heads[u["b"]] += 1
    for comp in sorted(comps, key=lambda c: -sum(heads[n] for n in c)):
        up = sum(heads[n] for n in comp if side[n] == 0)
        down = sum(heads[n] for n in comp if side[n] == 1)
        if load[0] + up > load[1] + down:
            for n in comp:
                side[n] = 1 - side[n]
            up, down = down, up
        load[0] += up
        load[1] += down
    return side, both


def rows(spans):
    # overlapping spans never share a row
    ends = []
    placed = {}
    for net, x1, x2 in sorted(spans, key=lambda s: (s[1], s[2])):
        for k, end in enumerate(ends):
            if x1 > end + PITCH:
                ends[k] = x2
                placed[net] = k
                break
        else:
            placed[net] = len(ends)
            ends.append(x2)
    return placed, len(ends)


def draw_unit(cell, layout, x0, w, l):
    top = snap(l / 2)
    add_box(cell, layout, "poly", x0, top - l - HEAD, x0 + w, top + HEAD)
    add_box(cell, layout, "poly.res", x0, top - l, x0 + w, top)
    count = int((w - 2 * 0.08 + SLOT_SPACE) // (SLOT_W + SLOT_SPACE))
    first = x0 + (w - count * SLOT_W - (count - 1) * SLOT_SPACE) / 2
    mcons = int((w - 0.5 + MCON_SPACE) // (MCON + MCON_SPACE))
    mx0 = x0 + (w - mcons * MCON - (mcons - 1) * MCON_SPACE) / 2
    rows_y = int((SLOT_L - 0.3 + MCON_SPACE) // (MCON + MCON_SPACE))
    for sign, inner in ((1, top), (-1, top - l)):
        y1, y2 = inner + sign * SLOT_IN, inner + sign * (SLOT_IN + SLOT_L)
        for k in range(count):
            x = first + k * (SLOT_W + SLOT_SPACE)
            add_box(cell, layout, "licon1", x, y1, x + SLOT_W, y2)
        add_box(cell, layout, "li1", x0, inner + sign * 0.02, x0 + w, inner + sign * (HEAD - 0.02))
        add_box(cell, layout, "met1", x0 + 0.1, y1, x0 + w - 0.1, y2)
        my0 = min(y1, y2) + (SLOT_L - rows_y * MCON - (rows_y - 1) * MCON_SPACE) / 2
        for i in range(mcons):
            for j in range(rows_y):
                x, y = mx0 + i * (MCON + MCON_SPACE), my0 + j * (MCON + MCON_SPACE)
                add_box(cell, layout, "mcon", x, y, x + MCON, y + MCON)


def via(cell, layout, x, y):
    add_box(cell, layout, "via", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def ring(cell, layout, x1, y1, x2, y2):
    # p-tap guard ring inside out from (x1, y1, x2, y2)
    outer = (x1 - RING, y1 - RING, x2 + RING, y2 + RING)
    bars = [(x1 - RING, y1 - RING, x2 + RING, y1), (x1 - RING, y2, x2 + RING, y2 + RING),
              (x1 - RING, y1, x1, y2), (x2, y1, x2 + RING, y2)]
    for s in bars:
        for name in ("tap", "li1", "met1"):
            add_box(cell, layout, name, *s)
    region = db.Region(db.Box(*[round(v * 1000) for v in outer]))
    region -= db.Region(db.Box(*[round(v * 1000) for v in (x1, y1, x2, y2)]))
    cell.shapes(layer(layout, "psdm")).insert(region.sized(125))
    step = 0.50
    for sx1, sy1, sx2, sy2 in bars:
        along_x = (sx2 - sx1) > (sy2 - sy1)
        length = (sx2 - sx1) if along_x else (sy2 - sy1)
        n = int((length - 0.6) // step)
        start = ((sx1 if along_x else sy1) + (length - (n - 1) * step) / 2)
        for k in range(n):
            c = start + k * step
            cx, cy = (c, (sy1 + sy2) / 2) if along_x else ((sx1 + sx2) / 2, c)
            add_box(cell, layout, "licon1", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
            add_box(cell, layout, "mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)


def main(spice, gds):
    ports, devices = read_leaf(spice, CELL)
    units, w, sub = units_of(devices)
    placed = order(units)
    side, both = sides(units, sub)
    layout, top = new_layout(CELL)
    pitch = w + GAP
    heads = {0: defaultdict(list), 1: defaultdict(list)}   # side -> net -> [(x, y)]
    half = max(u["l"] for u in units) / 2 + HEAD
    for i, u in enumerate(placed):
        x0 = i * pitch
        draw_unit(top, layout, x0, w, u["l"])
        a, b = u["a"], u["b"]
        if a in both and b not in both:
            a, b = b, a
        up, down = (a, b) if a in both or side[a] == 0 else (b, a)
        heads[0][up].append((x0 + w / 2, snap(u["l"] / 2) + 1.0))
        heads[1][down].append((x0 + w / 2, snap(u["l"] / 2) - u["l"] - 1.0))
    row_x1, row_x2 = 0.0, len(placed) * pitch - GAP
    for name, en in (("urpm", URPM_EN), ("npc", NPC_EN), ("psdm", PSDM_EN)):
        add_box(top, layout, name, row_x1 - en, -half - en, row_x2 + en, half + en)

    # nets on both sides: a met1 riser past the row's right end; the body net: the ring
    risers = sorted(n for n in both if n != sub and (n in heads[0] or n in heads[1]))
    riser_x = {n: row_x2 + ROW_GAP + WIRE / 2 + k * PITCH for k, n in enumerate(risers)}
    inner_x1 = row_x1 - ROW_GAP - WIRE - RING_GAP
    inner_x2 = (max(riser_x.values()) if risers else row_x2 + ROW_GAP) + WIRE / 2 + RING_GAP
    track_y = {}
    edge = {}
    for s in (0, 1):
        spans = []
        for net, pts in heads[s].items():
            xs = [x for x, _ in pts]
            x1, x2 = min(xs) - WIRE, max(xs) + WIRE
            if net in riser_x:
                x2 = max(x2, riser_x[net] + WIRE / 2)
            if net != sub:
                spans.append((net, x1, x2))
        for net in risers:
            if net not in heads[s]:
                spans.append((net, riser_x[net] - WIRE, riser_x[net] + WIRE / 2))
        placed_rows, count = rows(spans)
        sign = 1 if s == 0 else -1
        for net, x1, x2 in spans:
            y = sign * (half + ROW_GAP + WIRE / 2 + placed_rows[net] * PITCH)
            track_y[(s, net)] = (y, x1, x2)
        # the body net's track: the outermost row, end to end
        y = sign * (half + ROW_GAP + WIRE / 2 + count * PITCH)
        track_y[(s, sub)] = (y, inner_x1 - RING, inner_x2 + RING)
        edge[s] = y + sign * (WIRE / 2 + RING_GAP)
    for (s, net), (y, x1, x2) in track_y.items():
        add_box(top, layout, "met2", x1, y - WIRE / 2, x2, y + WIRE / 2)
        for x, hy in heads[s].get(net, []):
            add_box(top, layout, "met1", x - WIRE / 2, hy, x + WIRE / 2, y + (WIRE / 2 if s == 0 else -WIRE / 2))
            via(top, layout, x, y)
        if net == sub:
            for x in (inner_x1 - RING / 2, inner_x2 + RING / 2):
                add_box(top, layout, "met1", x - RING / 2, y - WIRE / 2, x + RING / 2, y + WIRE / 2)
                via(top, layout, x, y)
        if net in riser_x:
            via(top, layout, riser_x[net], y)
    for net, x in riser_x.items():
        y1, y2 = track_y[(1, net)][0], track_y[(0, net)][0]
        add_box(top, layout, "met1", x - WIRE / 2, y1 - WIRE / 2, x + WIRE / 2, y2 + WIRE / 2)
    ring(top, layout, inner_x1, edge[1], inner_x2, edge[0])

    # ports on their met2 tracks, the body net on the ring; a port that ends one string (R1E, R3E, which
    # the trim chains outside this leaf continue) is a net of its own like any other, never the ring
    for port in ports:
        found = [track_y[(s, port)] for s in (0, 1) if (s, port) in track_y]
        if not found:
            raise SystemExit(f"{CELL}: port {port} joins no unit")
        y, x1, x2 = found[0]
        if port == sub:
            x1, x2 = x1 + 1.5 * RING, x1 + 1.5 * RING + 2.0
        else:
            # 1 um of the track at its middle, or all of a one-head track (R1E, R3E: 0.8 um)
            x1, x2 = max(x1, (x1 + x2) / 2 - 0.5), min(x2, (x1 + x2) / 2 + 0.5)
        add_pin(top, layout, "met2", port, x1, y - WIRE / 2, x2, y + WIRE / 2)

    Path(gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    # length-weighted centroids against the centre of the matched units
    core = [i for i, u in enumerate(placed) if u["group"] != DUMMY]
    centre = (core[0] + core[-1]) / 2
    spread = defaultdict(list)
    for i in core:
        spread[placed[i]["group"]].append((i - centre, placed[i]["l"]))
    offsets = {g: sum(o * l for o, l in v) / sum(l for _, l in v) * pitch for g, v in spread.items()}
    print(f"{CELL}: {len(placed)} units, order", " ".join(u["group"] for u in placed))
    print(f"{CELL}: centroid offsets um", " ".join(f"{g}={o:+.2f}" for g, o in offsets.items()))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: vref_res.py LEAF.spice OUT.gds")
    main(sys.argv[1], sys.argv[2])
