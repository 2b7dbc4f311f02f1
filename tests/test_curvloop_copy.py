"""The curvloop deck's copy of vref_curv against the leaf."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# the only lines in which the copy may differ: its name and the amplifier's output on SUA
RENAMED = {
    ".subckt vref_curv_probe VDD VSS VREF PTAT EN SU PSNS SUA": ".subckt vref_curv VDD VSS VREF PTAT EN SU PSNS",
    ".ends vref_curv_probe": ".ends vref_curv",
}


def subckt(text, name):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    end = next(i for i in range(start, len(lines)) if lines[i].startswith(".ends"))
    return lines[start:end + 1]


def undo_probe(lines):
    out = []
    for line in lines:
        line = RENAMED.get(line, line)
        for device in ("xmib", "xplba"):
            if line.startswith(f"{device} SUA "):
                line = f"{device} SU " + line[len(f"{device} SUA "):]
        out.append(line)
    return out


def test_copy_is_the_leaf_with_the_probe_node():
    leaf = subckt((ROOT / "ip/vref_curv.spice").read_text(), "vref_curv")
    copy = subckt((ROOT / "benches/curvloop.sp").read_text(), "vref_curv_probe")
    assert undo_probe(copy) == leaf


def test_copy_breaks_only_the_amplifier_output():
    copy = subckt((ROOT / "benches/curvloop.sp").read_text(), "vref_curv_probe")
    on_sua = sorted(line.split()[0] for line in copy[1:] if "SUA" in line.split()[1:5])
    assert on_sua == ["xmib", "xplba"]


def test_a_changed_leaf_line_is_seen():
    leaf = subckt((ROOT / "ip/vref_curv.spice").read_text(), "vref_curv")
    copy = undo_probe(subckt((ROOT / "benches/curvloop.sp").read_text(), "vref_curv_probe"))
    changed = [line.replace("l=235", "l=117.5") for line in copy]
    assert changed != leaf
