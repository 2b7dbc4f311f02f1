"""The startup_offset deck's copy of vref_start is the leaf itself plus the two offset sources."""
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def devices(text, name):
    """Device lines of subcircuit NAME, comments and blank lines dropped."""
    lines, inside = [], False
    for line in text.splitlines():
        if line.startswith(f".subckt {name} "):
            inside = True
            lines.append(line.split(" ", 2)[2])
            continue
        if inside and line.startswith(".ends"):
            return lines
        if inside and line.strip() and not line.startswith("*"):
            lines.append(line.split(" ;")[0].rstrip())
    raise ValueError(f"no complete subcircuit {name}")


def strip_offsets(lines):
    """The copy with its offset sources taken out and the reference inputs back on vs."""
    sources = {l.split()[0]: l.split() for l in lines if l.startswith("vos")}
    rest = [l for l in lines if not l.startswith("vos")]
    back = []
    for line in rest:
        if line.startswith("xm2 "):
            line = line.replace(" ld vsa tail ", " ld vs tail ")
        if line.startswith("xm4 "):
            line = line.replace(" ld2 vsb tail2 ", " ld2 vs tail2 ")
        back.append(line)
    return back, sources


def test_copy_matches_the_leaf():
    leaf = devices((ROOT / "ip/vref_start.spice").read_text(), "vref_start")
    copy = devices((ROOT / "benches/startup_offset.sp").read_text(), "vref_start_os")
    back, sources = strip_offsets(copy)
    assert back == leaf
    # each source lifts its comparator's reference input above vs
    assert sources["vosa"][1:5] == ["vsa", "vs", "dc", "{vos_a}"]
    assert sources["vosb"][1:5] == ["vsb", "vs", "dc", "{vos_b}"]
    assert any(l.startswith("xm2 ld vsa tail ") for l in copy)
    assert any(l.startswith("xm4 ld2 vsb tail2 ") for l in copy)


def test_a_changed_device_is_seen():
    copy = devices((ROOT / "benches/startup_offset.sp").read_text(), "vref_start_os")
    back, _ = strip_offsets(copy)
    leaf = devices((ROOT / "ip/vref_start.spice").read_text(), "vref_start")
    resized = [l.replace(" l=4 ", " l=2 ") if l.startswith("xm1 ") else l for l in leaf]
    assert resized != leaf and back != resized


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="no complete subcircuit"):
        devices("* nothing here\n", "vref_start_os")
    with pytest.raises(ValueError, match="no complete subcircuit"):
        devices(".subckt vref_start_os A B\nxm1 a b c d nfet\n", "vref_start_os")
