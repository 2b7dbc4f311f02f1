"""vref_bjt: the core's PNP array, an 11x11 of the kit's fixed pnp_05v5 cell at the pitch where collector rings merge.

Plan (col, row), 0 at the bottom left: a 9x9 core (1..9) in a ring of one. Q1's nine units sit on a 3x3
lattice at 2, 5 and 8 on each axis, so each one is ringed by Q2 units and Q1's centroid is Q2's and the
array's centre: a linear gradient of Is or of temperature moves both VBEs alike, and a Q1 unit sees the
same neighbours as a Q2 unit, where a 3x3 block would put most of Q1 next to Q1. Q2 fills the rest of
the core; the test-pin replica sits mid-right in the ring, among dummies, which keep the core's edge
units in the same surroundings as its middle.

Wiring, all of it clean of any crossing on one layer:
  EB: a met2 strap along each core row over the unit centres, a via array onto every Q2 plate and
      none onto the Q1 plates it passes over; two met2 spines in the outer channels join the straps
      and a met2 bar along the bottom edge takes EB out.
  EA: met1 only, so it needs no crossing with the EB straps above it: a stub from each Q1 plate into the
      channel beside it (column 2 to the left, 8 to the right, 5 to both, mirror-symmetric about the
      centre), met1 down the channels over the merged rings, and a met1 bar along the top edge.
  ER: the replica's plate out to the right edge on met1.
  VSS: base and collector of every unit joined on li; dummies wholly on li; met1 down the left ring.
"""
import os
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import add_box, add_pin, layer, new_layout, read_leaf  # noqa: E402

CELL = "vref_bjt"
KIT_PNP = Path(os.environ.get("PDK_ROOT", "/")) / "sky130A/libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp"
N = 11                    # 11x11: a 9x9 core and a ring of one
CORE = range(1, N - 1)
Q1_AT = (2, 5, 8)         # Q1's lattice on each axis, core positions 1, 4, 7: centroid at (5, 5)
Q1_UNITS, Q2_UNITS = len(Q1_AT) ** 2, len(CORE) ** 2 - len(Q1_AT) ** 2   # 9 and 72: the 1:8 ratio
REPLICA = (N - 1, N // 2)  # ring, middle of the right side
# channel beside each Q1 column that its EA stubs run to: -1 left, +1 right; mirror-symmetric
EA_SIDES = {2: (-1,), 5: (-1, 1), 8: (1,)}

# rules
VIA, VIA_SP, VIA_ENC = 0.15, 0.17, 0.085
MCON, MCON_SP = 0.17, 0.19
STRAP = 1.0               # met2 straps and spines, met1 EA stubs, channels and bars: 1 um, 1.2 um clear of
                          # the plates in a 3.39 um channel; the currents are uA, the width is for the vias
EDGE = 0.2                # edge bars inside the cell's outline


def units(spice):
    """Emitter net of each position (col, row), from the leaf's devices; fails unless it is the 11x11 plan."""
    ports, devices = read_leaf(spice, CELL)
    if sorted(ports) != ["EA", "EB", "ER", "VSS"]:
        raise SystemExit(f"{spice}: {CELL} ports {ports}, expected EA EB ER VSS")
    models = {d.model for d in devices}
    if len(models) != 1:
        raise SystemExit(f"{spice}: one unit model expected, found {sorted(models)}")
    count = {}
    for d in devices:
        if len(d.nodes) != 3 or d.nodes[0] != "VSS" or d.nodes[1] != "VSS":
            raise SystemExit(f"{spice}: {d.name} must have collector and base on VSS: {d.nodes}")
        if d.params:
            raise SystemExit(f"{spice}: {d.name} is a fixed cell, it takes no parameters: {d.params}")
        count[d.nodes[2]] = count.get(d.nodes[2], 0) + 1
    if set(count) - {"EA", "EB", "ER", "VSS"}:
        raise SystemExit(f"{spice}: emitters on unknown nets {sorted(set(count) - {'EA', 'EB', 'ER', 'VSS'})}")
    ea, eb, er, vss = (count.get(n, 0) for n in ("EA", "EB", "ER", "VSS"))
    if ea != Q1_UNITS or eb != Q2_UNITS or er > 1 or ea + eb + er + vss != N * N:
        raise SystemExit(f"{spice}: need {Q1_UNITS} EA, {Q2_UNITS} EB, at most 1 ER and dummies to fill "
                         f"{N}x{N}; found EA {ea}, EB {eb}, ER {er}, VSS {vss}")
    net = {}
    for col in range(N):
        for row in range(N):
            if col in Q1_AT and row in Q1_AT:
                net[col, row] = "EA"
            elif col in CORE and row in CORE:
                net[col, row] = "EB"
            elif (col, row) == REPLICA and er:
                net[col, row] = "ER"
            else:
                net[col, row] = "VSS"
    return models.pop(), net


def copy_kit_cell(layout, model):
    """The kit's fixed cell, copied in, its own labels deleted."""
    gds = KIT_PNP / f"{model}.gds"
    if not gds.is_file():
        raise SystemExit(f"no kit cell for {model}: {gds}")
    kit = db.Layout()
    kit.read(str(gds))
    cell = layout.create_cell(model)
    cell.copy_tree(kit.cell(model))
    for index in layout.layer_indexes():
        texts = [s for s in cell.shapes(index).each() if s.is_text()]
        for s in texts:
            cell.shapes(index).erase(s)
    return cell


def bbox(cell, layout, name):
    return db.Region(cell.begin_shapes_rec(layer(layout, name))).bbox().to_dtype(layout.dbu)


def snap(x, grid=0.005):
    return round(x / grid) * grid


def cuts(cell, layout, name, size, space, x1, y1, x2, y2, margin):
    """An array of square cuts centred in a box."""
    pitch = size + space
    nx = max(1, int((x2 - x1 - 2 * margin - size) / pitch + 1e-9) + 1)
    ny = max(1, int((y2 - y1 - 2 * margin - size) / pitch + 1e-9) + 1)
    x0 = snap((x1 + x2 - (nx - 1) * pitch - size) / 2)
    y0 = snap((y1 + y2 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            add_box(cell, layout, name, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def main(spice, gds):
    model, net = units(spice)
    layout, top = new_layout(CELL)
    unit = copy_kit_cell(layout, model)

    size = unit.dbbox().width()
    ring = bbox(unit, layout, "tap")          # collector ring, outer edge
    emitter = bbox(unit, layout, "met1")      # emitter plate
    base = (db.Region(unit.begin_shapes_rec(layer(layout, "tap")))
            & db.Region(unit.begin_shapes_rec(layer(layout, "nwell")))).bbox().to_dtype(layout.dbu)  # base ring
    pitch = ring.width()                      # collector rings share their outer edge
    c0 = size / 2                             # unit centre
    h = STRAP / 2

    def centre(col, row):
        return col * pitch + c0, row * pitch + c0

    def channel(k):
        """Centre of the channel between plates k and k + 1 (column or row): over the merged rings."""
        return k * pitch + (emitter.right + pitch + emitter.left) / 2

    edge_lo, edge_hi = 0.0, (N - 1) * pitch + size
    for (col, row), name in net.items():
        ox, oy = col * pitch, row * pitch
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(ox, oy))))
        x1, y1, x2, y2 = ox + ring.left, oy + ring.bottom, ox + ring.right, oy + ring.top
        if name == "VSS":
            # dummy: emitter, base and collector joined on li
            add_box(top, layout, "li1", x1, y1, x2, y2)
            continue
        # base to collector, li
        bx1, by1, bx2, by2 = ox + base.left, oy + base.bottom, ox + base.right, oy + base.top
        add_box(top, layout, "li1", x1, y1, x2, by1)
        add_box(top, layout, "li1", x1, by2, x2, y2)
        add_box(top, layout, "li1", x1, by1, bx1, by2)
        add_box(top, layout, "li1", bx2, by1, x2, by2)

    # eb: a met2 strap along each core row, a via array onto each Q2 plate under it
    lo, hi = CORE[0], CORE[-1]
    sx1, sx2 = channel(lo - 1) - h, channel(hi) + h
    for row in CORE:
        _, y = centre(lo, row)
        add_box(top, layout, "met2", sx1, y - h, sx2, y + h)
    for (col, row), name in net.items():
        if name == "EB":
            x, y = centre(col, row)
            cuts(top, layout, "via", VIA, VIA_SP, x - h, y - h, x + h, y + h, VIA_ENC)
    # eb spines in the outer channels, joined by a met2 bar along the bottom edge, which is the pin
    _, ytop = centre(lo, hi)
    yb1, yb2 = edge_lo + EDGE, edge_lo + EDGE + STRAP
    for k in (lo - 1, hi):
        x = channel(k)
        add_box(top, layout, "met2", x - h, yb1, x + h, ytop + h)
    add_box(top, layout, "met2", sx1, yb1, sx2, yb2)
    xm = (edge_lo + edge_hi) / 2
    add_pin(top, layout, "met2", "EB", xm - h, yb1, xm + h, yb2)

    # ea, met1: stubs from the Q1 plates into their channels, up the channels to a bar along the top edge
    ya1, ya2 = edge_hi - EDGE - STRAP, edge_hi - EDGE
    lanes = set()
    for (col, row), name in net.items():
        if name != "EA":
            continue
        x, y = centre(col, row)
        for side in EA_SIDES[col]:
            lane = channel(col if side > 0 else col - 1)
            lanes.add(lane)
            add_box(top, layout, "met1", x, y - h, lane, y + h)
    ylow = min(centre(0, row)[1] for row in Q1_AT)
    for lane in lanes:
        add_box(top, layout, "met1", lane - h, ylow - h, lane + h, ya2)
    add_box(top, layout, "met1", min(lanes) - h, ya1, max(lanes) + h, ya2)
    add_pin(top, layout, "met1", "EA", xm - h, ya1, xm + h, ya2)

    # er out, met1, right edge
    if "ER" in net.values():
        x, y = centre(*REPLICA)
        add_box(top, layout, "met1", x, y - h, edge_hi, y + h)
        add_pin(top, layout, "met1", "ER", edge_hi - STRAP, y - h, edge_hi, y + h)

    # vss: met1 down the left collector ring
    vx1, vx2 = ring.left + 0.15, base.left - 0.15
    vy1, vy2 = ring.bottom + 0.15, (N - 1) * pitch + ring.top - 0.15
    add_box(top, layout, "met1", vx1, vy1, vx2, vy2)
    cuts(top, layout, "mcon", MCON, MCON_SP, vx1, vy1, vx2, vy2, 0.06)
    ymid = (vy1 + vy2) / 2
    add_pin(top, layout, "met1", "VSS", vx1, ymid - 0.5, vx2, ymid + 0.5)

    Path(gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    print(f"{CELL}: {N}x{N} units at {pitch:.2f} um, {edge_hi - edge_lo:.2f} um square; "
          f"Q1 on {Q1_AT} x {Q1_AT}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: vref_bjt.py ip/vref_bjt.spice build/gds/vref_bjt.gds")
    main(sys.argv[1], sys.argv[2])
