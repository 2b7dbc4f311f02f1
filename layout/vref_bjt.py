"""vref_bjt: the core's PNP array, a 5x5 of the kit's fixed pnp_05v5 cell at the pitch where collector rings merge."""
import os
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import add_box, add_pin, layer, new_layout, read_leaf  # noqa: E402

CELL = "vref_bjt"
KIT_PNP = Path(os.environ.get("PDK_ROOT", "/")) / "sky130A/libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp"
N = 5                     # 5x5 array
REPLICA = (4, 2)          # outer ring, right side

# rules
VIA, VIA_SP, VIA_ENC = 0.15, 0.17, 0.085
MCON, MCON_SP = 0.17, 0.19
WIRE = 0.5                # emitter wires, met1
RING = 1.0                # eb strap, met2


def units(spice):
    """Emitter net of each position (col, row), from the leaf's devices; fails unless it is the 5x5 plan."""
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
        count[d.nodes[2]] = count.get(d.nodes[2], 0) + 1
    if set(count) - {"EA", "EB", "ER", "VSS"}:
        raise SystemExit(f"{spice}: emitters on unknown nets {sorted(set(count) - {'EA', 'EB', 'ER', 'VSS'})}")
    ea, eb, er, vss = (count.get(n, 0) for n in ("EA", "EB", "ER", "VSS"))
    if ea != 1 or eb != 8 or er > 1 or ea + eb + er + vss != N * N:
        raise SystemExit(f"{spice}: need 1 EA, 8 EB, at most 1 ER and dummies to fill {N}x{N}; "
                         f"found EA {ea}, EB {eb}, ER {er}, VSS {vss}")
    net = {}
    for col in range(N):
        for row in range(N):
            if (col, row) == (2, 2):
                net[col, row] = "EA"
            elif 1 <= col <= 3 and 1 <= row <= 3:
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

    def centre(col, row):
        return col * pitch + c0, row * pitch + c0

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

    # eb strap: a met2 square through the eight q2 centres, a via array on each
    (xa, ya), (xb, yb) = centre(1, 1), centre(3, 3)
    h = RING / 2
    add_box(top, layout, "met2", xa - h, ya - h, xb + h, ya + h)
    add_box(top, layout, "met2", xa - h, yb - h, xb + h, yb + h)
    add_box(top, layout, "met2", xa - h, ya - h, xa + h, yb + h)
    add_box(top, layout, "met2", xb - h, ya - h, xb + h, yb + h)
    for (col, row), name in net.items():
        if name == "EB":
            x, y = centre(col, row)
            cuts(top, layout, "via", VIA, VIA_SP, x - h, y - h, x + h, y + h, VIA_ENC)
    # eb out, met2, bottom edge
    xm, ym = centre(2, 1)
    add_box(top, layout, "met2", xm - h, edge_lo, xm + h, ym)
    add_pin(top, layout, "met2", "EB", xm - h, edge_lo, xm + h, edge_lo + RING)

    # ea out, met1: into the channel right of q1, then up to the top edge
    x, y = centre(2, 2)
    xc = x + pitch / 2
    w = WIRE / 2
    add_box(top, layout, "met1", x + emitter.width() / 2 - w, y - w, xc + w, y + w)
    add_box(top, layout, "met1", xc - w, y - w, xc + w, edge_hi)
    add_pin(top, layout, "met1", "EA", xc - w, edge_hi - RING, xc + w, edge_hi)

    # er out, met1, right edge
    if "ER" in net.values():
        x, y = centre(*REPLICA)
        add_box(top, layout, "met1", x, y - h, edge_hi, y + h)
        add_pin(top, layout, "met1", "ER", edge_hi - RING, y - h, edge_hi, y + h)

    # vss: met1 down the left collector ring
    vx1, vx2 = ring.left + 0.15, base.left - 0.15
    vy1, vy2 = ring.bottom + 0.15, (N - 1) * pitch + ring.top - 0.15
    add_box(top, layout, "met1", vx1, vy1, vx2, vy2)
    cuts(top, layout, "mcon", MCON, MCON_SP, vx1, vy1, vx2, vy2, 0.06)
    ymid = (vy1 + vy2) / 2
    add_pin(top, layout, "met1", "VSS", vx1, ymid - 0.5, vx2, ymid + 0.5)

    Path(gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: vref_bjt.py ip/vref_bjt.spice build/gds/vref_bjt.gds")
    main(sys.argv[1], sys.argv[2])
