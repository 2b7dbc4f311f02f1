"""The drawn leaves' scripts: the plan each reads from its netlist, and the plans it refuses."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def centroid(net, name):
    places = [p for p, n in net.items() if n == name]
    return sum(c for c, _ in places) / len(places), sum(r for _, r in places) / len(places)


def test_bjt_plan_from_the_netlist():
    bjt = script("vref_bjt")
    _, net = bjt.units(ROOT / "ip" / "vref_bjt.spice")
    assert len(net) == 121
    q1 = sorted(p for p, n in net.items() if n == "EA")
    assert q1 == [(c, r) for c in (2, 5, 8) for r in (2, 5, 8)]
    assert centroid(net, "EA") == centroid(net, "EB") == (5, 5)
    # every Q1 unit has Q2 units on all eight sides
    for c, r in q1:
        assert all(net[c + dc, r + dr] == "EB" for dc in (-1, 0, 1) for dr in (-1, 0, 1) if dc or dr)
    ring = [n for (c, r), n in net.items() if c in (0, 10) or r in (0, 10)]
    assert sorted(set(ring)) == ["ER", "VSS"] and ring.count("ER") == 1


def leaf(tmp_path, counts):
    lines = [".subckt vref_bjt EA EB ER VSS"]
    for node, count in counts.items():
        lines += [f"x{node.lower()}_{i} VSS VSS {node} sky130_fd_pr__pnp_05v5_W3p40L3p40" for i in range(count)]
    path = tmp_path / "vref_bjt.spice"
    path.write_text("\n".join(lines + [".ends vref_bjt", ""]))
    return path


@pytest.mark.parametrize("counts", [
    {"EA": 1, "EB": 8, "ER": 1, "VSS": 15},      # the 5x5 of one Q1 unit
    {"EA": 9, "EB": 71, "ER": 1, "VSS": 40},     # a Q2 unit short
    {"EA": 9, "EB": 72, "ER": 1, "VSS": 38},     # does not fill 11x11
])
def test_bjt_refuses_other_plans(tmp_path, counts):
    with pytest.raises(SystemExit):
        script("vref_bjt").units(leaf(tmp_path, counts))


def test_res_labels_every_port(tmp_path):
    import klayout.db as db
    res = script("vref_res")
    gds = tmp_path / "vref_res.gds"
    res.main(ROOT / "ip" / "vref_res.spice", gds)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("vref_res")
    labels = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels[shape.text.string] = index
    ports, _ = res.read_leaf(ROOT / "ip" / "vref_res.spice", "vref_res")
    assert "R3E" in ports and sorted(labels) == sorted(ports)
