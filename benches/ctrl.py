"""Command bench: the whole reference behind its trim and mode register, the flow's netlist simulated as transistors."""
import os
import sys
from pathlib import Path

sys.path.insert(0, os.getcwd())

import numpy as np  # noqa: E402

from scripts.verilog_to_spice import cell_pins, convert, parse  # noqa: E402
from vref.ngsession import Session  # noqa: E402
from vref.topbench import (MAX_STEP, PATCHED_RESISTORS, SETTLE_TOLERANCE, SETTLE_WINDOW, STEP, Withheld,  # noqa: E402
                           main, operating, patch_header, report, top_levels)
from vref.trimsearch import MID_CODE  # noqa: E402

DESIGN = "vref_ctrl"
NETLIST = Path("build/flow/results/sky130hd") / DESIGN / "base/6_final.v"
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FIXTURE = Path("benches/fixture_ctrl.spice")
# the fixture's order of xctrl's pins
PORTS = (["clk", "rst_n", "ld"] + [f"trim_in[{i}]" for i in range(4, -1, -1)] + ["tm_in[1]", "tm_in[0]"]
         + [f"trim[{i}]" for i in range(4, -1, -1)] + ["tm[1]", "tm[0]"]
         + [f"otrim_in[{i}]" for i in range(5, -1, -1)] + [f"otrim[{i}]" for i in range(5, -1, -1)])
# bit i of code, then of mode, then of the output code
PINS = [f"trim{i}" for i in range(5)] + ["tm0", "tm1"] + [f"otrim{i}" for i in range(6)]

LOAD_CODE = 31
LOAD_MODE = 0
LAST_MODE = 3
# the code's load also sets the output code to its top, 31 codes above reset's; the next load returns
# it to mid and the mode's load takes it to 0, so that every output bit is read at both rails
OUT_MID = 32
OUT_CODE = 63
LAST_OUT = 0
# reset released, an idle burst (ld low), the code's load, new inputs, the output code's return, new inputs,
# the mode's load
# VREF stays within 0.1 mV from about 90 us after power-up at tt and 105 us at slow_cold (27 degC; the
# start-up kicks twice), and from about 35 us after a code's load; TPIN's 50 pF pulls VREF to 0.2 V on
# entering mode 11, and TPIN follows it within 0.2 mV some 80 us later
TIMES = {"trst": 15e-6, "tidle": 20e-6, "tload": 130e-6, "tdata": 160e-6, "tout": 190e-6, "tdata2": 220e-6,
         "tmode": 250e-6}
STOP = 330e-6
BEFORE = 0.1e-6  # readings just ahead of a burst
RAIL = 0.1  # a bit is right within 10% of VDD of its rail


def deck_text(title, header, netlist, levels, cells, ctrl, fixture):
    nodes = " ".join(f"v({n})" for n in ["vref", "tpin", "xdut.ptat", "vdd"] + PINS)
    return f"""{title}
.include {header}
.include {netlist}
.include {levels}
.include {cells}
.include {ctrl}
.include {fixture}
.save {nodes}
.end
"""


def inputs(code, mode, out, side):
    """The fixture's levels for one side ('a' before tdata, 'b' up to tdata2, 'c' after)."""
    levels = {f"{side}{i}": (code >> i) & 1 for i in range(5)}
    levels.update({f"{side}m0": mode & 1, f"{side}m1": mode >> 1})
    levels.update({f"{side}o{i}": (out >> i) & 1 for i in range(6)})
    return levels


def bits_wrong(levels, vdd, code, mode, out):
    """Pins (PINS order, volts) off the rail that code, mode and output code ask for: 0 within RAIL*VDD of 0,
    1 of VDD."""
    want = [(code >> i) & 1 for i in range(5)] + [mode & 1, mode >> 1] + [(out >> i) & 1 for i in range(6)]
    if len(levels) != len(want):
        raise ValueError(f"{len(levels)} pin levels for {len(want)} bits")
    if not vdd > 0:
        raise ValueError(f"VDD is {vdd} V")
    return sum(1 for v, w in zip(levels, want) if not (v >= (1 - RAIL) * vdd if w else v <= RAIL * vdd))


def at(waves, name, t):
    time = waves["time"]
    if not time[0] <= t <= time[-1]:
        raise ValueError(f"{t:g} s is outside the transient")
    return float(np.interp(t, time, waves[name]))


def settled(waves, name, t, window=SETTLE_WINDOW, tolerance=SETTLE_TOLERANCE):
    """None if the node stayed within tolerance over the window ending at t, else how far it moved."""
    time = waves["time"]
    if t - window < time[0]:
        raise ValueError(f"the window before {t:g} s starts before the transient")
    inside = (time >= t - window) & (time <= t)
    values = np.concatenate([waves[name][inside], [at(waves, name, t - window), at(waves, name, t)]])
    moved = float(values.max() - values.min())
    return None if moved <= tolerance else moved


def up_pct(after, before):
    if not before > 0:
        raise ValueError(f"VREF before the load is {before} V")
    return (after / before - 1) * 100


def running(waves, t, what):
    reason = operating(at(waves, "vref", t), at(waves, "xdut.ptat", t))
    if reason:
        raise Withheld(f"{reason} ({what})")
    moved = settled(waves, "vref", t)
    if moved is not None:
        raise Withheld(f"VREF still moved {moved * 1e3:.3f} mV in the {SETTLE_WINDOW * 1e6:g} us before {what}")


def body():
    root = Path.cwd()
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT"):
        if not os.environ.get(key):
            raise RuntimeError(f"{key} is not set: run this bench through signoff")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work.mkdir(parents=True, exist_ok=True)
    if not NETLIST.is_file():
        raise FileNotFoundError(f"{NETLIST} is missing: run the flow (flow/run.sh)")
    cells = Path(os.environ["PDK_ROOT"]) / CELLS
    text, used, _ = convert(parse(NETLIST.read_text(), DESIGN), cell_pins(cells.read_text()), PORTS)
    ctrl = work / f"{DESIGN}.spice"
    ctrl.write_text(f"* {DESIGN} from {NETLIST}\n" + text)
    print(f"{DESIGN}: {sum(1 for l in text.splitlines() if l.startswith('x'))} kit cells from {NETLIST.name} "
          f"({', '.join(sorted(c.split('__')[1] for c in used))})", flush=True)

    header = work / "bench_header.spice"
    header.write_text(patch_header(Path(os.environ["SIGNOFF_HEADER"]).read_text(), root / PATCHED_RESISTORS))
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    levels = work / "bench_levels.spice"
    levels.write_text(top_levels(netlist.read_text(), root / "ip"))
    deck = work / "bench.sp"
    deck.write_text(deck_text("cavern-vref with its trim and mode register", header, netlist, levels, cells, ctrl,
                              (root / FIXTURE).resolve()))
    os.chdir(work)
    session = Session(log_path=work / "ngspice.log")
    session.load(str(deck))
    session.alter(**TIMES, **inputs(LOAD_CODE, LOAD_MODE, OUT_CODE, "a"), **inputs(LOAD_CODE, LOAD_MODE, OUT_MID, "b"),
                  **inputs(LOAD_CODE, LAST_MODE, LAST_OUT, "c"))
    session.command(f"option temp={float(os.environ.get('SIGNOFF_TEMP', '27')):g}")
    waves = session.tran(STEP, STOP, ["vref", "tpin", "xdut.ptat", "vdd"] + PINS, uic=True, max_step=MAX_STEP)

    checks = [(TIMES["tload"] - BEFORE, MID_CODE, 0, OUT_MID, "the code's load"),
              (TIMES["tout"] - BEFORE, LOAD_CODE, LOAD_MODE, OUT_CODE, "the output code's return"),
              (TIMES["tmode"] - BEFORE, LOAD_CODE, LOAD_MODE, OUT_MID, "the mode's load"),
              (STOP, LOAD_CODE, LAST_MODE, LAST_OUT, "the end")]
    wrong = 0
    for t, code, mode, out, what in checks:
        volts = [at(waves, pin, t) for pin in PINS]
        print(f"pins before {what} (TRIM0..4, TM0, TM1, OTRIM0..5; V): " + " ".join(f"{v:.3f}" for v in volts),
              flush=True)
        wrong += bits_wrong(volts, at(waves, "vdd", t), code, mode, out)
    report("ctrl_bits_wrong", wrong)

    # VREF at reset (16, output 32), after the code's load (31, output 63) and after the output code's
    # return (31, output 32): the code alone moves VREF from the first to the third, the output code alone
    # from the third to the second
    reset_t, out_t, code_t = checks[0][0], checks[1][0], checks[2][0]
    running(waves, reset_t, "the code's load")
    running(waves, out_t, "the output code's return")
    running(waves, code_t, "the mode's load")
    vref_reset, vref_out, vref_code = (at(waves, "vref", t) for t in (reset_t, out_t, code_t))
    report("vref_reset_v", vref_reset)
    report("vref_code_v", vref_code)
    report("vref_out_v", vref_out)
    report("ctrl_up_pct", up_pct(vref_code, vref_reset))
    report("ctrl_out_pct", up_pct(vref_out, vref_code))
    reason = operating(at(waves, "vref", STOP), at(waves, "xdut.ptat", STOP))
    if reason:
        raise Withheld(f"{reason} (mode 11)")
    report("ctrl_tpin_mv", (at(waves, "tpin", STOP) - at(waves, "vref", STOP)) * 1e3)


if __name__ == "__main__":
    main(body)
