"""The whole-circuit deck that the command benches (trim, tc) share, and one ngspice session to run it."""
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from vref.ngsession import NgspiceError, Session
from vref.trimsearch import OUT_MID, PTAT_CODE, Codes, TrimError, as_codes, bits, err_pct, output_trim

STOP = 200e-6  # with the resistors' temperature coefficient restored, VREF stays within 0.1 mV from 48 to
# 79 us at the nine points and the PTAT node settles from 100 to 123 us
TPIN_STOP = 300e-6  # R3 into TPIN's 60 pF is 19 us: 10 time constants after a start-up of up to 110 us
STEP = 0.5e-6
# longer internal steps lose the power-up ramp at some codes (timestep too small)
MAX_STEP = 0.2e-6
SETTLE_WINDOW = 20e-6
SETTLE_TOLERANCE = 0.1e-3  # volts over the window, about 0.1 LSB
TRIM_TEMP = 27.0
# running at any code and sample; dead 0 V, false window 0.06 V, false resistor 1.3 to 1.6 V
VREF_MIN = 0.6
VREF_MAX = 0.9
PTAT_MIN = 0.1
PTAT_MAX = 0.6  # 0.46 V at 125 degC; a false resistor solution held it at 62 and 93 V
TOP = "vref_top"
FIXTURE = "benches/fixture.spice"
PATCHED_RESISTORS = "build/models/models_resistors_tc.spice"
KIT_RESISTORS = re.compile(r"^\s*\.include\s+[\"']?\S*/continuous/models_resistors\.spice[\"']?\s*$",
                           re.IGNORECASE | re.MULTILINE)
MODES = {"00": 0, "01": 1, "10": 2, "11": 3}
# ngspice's last way to an operating point: a 10 us transient whose end need not be a DC solution
# figure name: ngspice vector
NODES = {"vref": "vref", "tpin": "tpin", "ptat": "xdut.ptat"}
TRANSIENT_OP = re.compile(r"transient op", re.IGNORECASE)
# each point of a DC sweep starts from its neighbour's solution and stops once it moves less than
# reltol: at ngspice's 1e-3 VREF stopped up to 41 uV short of the operating point, at 1e-4 within 0.3 uV;
# a sweep after the nodesets runs at their tighter reltol
SWEEP_RELTOL = 1e-4
DEFAULT_RELTOL = 1e-3
# an operating point from the nodesets stops once it moves less than reltol; at 1e-6 it reads within
# 0.01 uV of one solved from ngspice's own guess
ANCHORED_RELTOL = 1e-6
NODESET_LINE = 8
NO_NODESET = "* no nodesets: operating points start from ngspice's own guess\n"
# ngspice's vector for the swept temperature
TEMP_SWEEP = "temp-sweep"


class Withheld(Exception):
    """The circuit is not in its running state: no figure may be printed."""


def patch_header(text, patched):
    """The signoff header with the kit's resistor models swapped for the patched copy."""
    patched = Path(patched)
    if not patched.is_file():
        raise FileNotFoundError(f"{patched} is missing: run 'python3 scripts/xhigh_tc.py build/models'")
    found = KIT_RESISTORS.findall(text)
    if len(found) != 1:
        raise ValueError(f"the header has {len(found)} includes of continuous/models_resistors.spice, not one")
    return KIT_RESISTORS.sub(lambda m: f".include {patched.resolve()}", text)


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = re.split(r";|\s\$\s", line, maxsplit=1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _subcircuits(text):
    """{name: text of .subckt .. .ends} of one SPICE file."""
    blocks, name, body = {}, None, []
    for line in _logical_lines(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1:
            name, body = words[1].lower(), [line]
        elif name:
            body.append(line)
            if head == ".ends":
                blocks[name] = "\n".join(body) + "\n"
                name = None
    return blocks


def _instances(block):
    """Subcircuit names that a block instantiates."""
    names = set()
    for line in block.splitlines()[1:]:
        words = line.split()
        if words and words[0][0] in "xX":
            plain = [w for w in words[1:] if "=" not in w]
            if plain:
                names.add(plain[-1].lower())
    return names


def top_levels(netlist_text, ip_dir, top=TOP):
    """The levels above the cells of the netlist, taken from ip/NAME.spice without their includes.

    A leaf is never taken from ip/: the netlist (schematic or extracted) must hold every leaf.
    """
    have = set(_subcircuits(netlist_text))
    need, blocks = [top.lower()], {}
    while need:
        name = need.pop()
        if name in have or name in blocks or name.startswith("sky130_"):
            continue
        source = Path(ip_dir) / f"{name}.spice"
        found = {}
        if source.is_file():
            found = _subcircuits(source.read_text())
        if name not in found:
            raise ValueError(f"no .subckt {name} in the netlist or in {source}")
        blocks[name] = found[name]
        need.extend(_instances(found[name]))

    def above_cells(name, seen=()):
        children = _instances(blocks[name])
        return bool(children & have) or any(above_cells(c, seen + (name,)) for c in children
                                            if c in blocks and c not in seen)
    for name in blocks:
        if not above_cells(name):
            raise ValueError(f"{name} is not in the netlist and holds none of its cells: "
                             "list it in the bench's cells")
    return "".join(blocks.values())


def deck_text(title, header_path, netlist_path, levels_path, fixture_path, nodeset_path):
    """The whole-circuit deck: signoff's header and cells, the levels above them, the benches' fixture, nodesets."""
    return f"""{title}
.include {header_path}
.include {netlist_path}
.include {levels_path}
.include {fixture_path}
.include {nodeset_path}
.end
"""


def nodeset_text(volts):
    """.nodeset cards for every node, a few to a line."""
    # a device's internal nodes (m.xdut.x1.mname#body) take no nodeset
    items = [f"v({name})={value:.6g}" for name, value in sorted(volts.items())
             if math.isfinite(value) and "#" not in name]
    if not items:
        raise ValueError("no node voltage to start from")
    lines = ["* running state of the sample's first reading, where every later operating point starts"]
    lines += [".nodeset " + " ".join(items[i:i + NODESET_LINE]) for i in range(0, len(items), NODESET_LINE)]
    return "\n".join(lines) + "\n"


def operating(vref, ptat):
    """None if the circuit runs, else the reason it does not."""
    if not VREF_MIN <= vref <= VREF_MAX:
        return f"VREF {vref:.4f} V is outside {VREF_MIN:g} to {VREF_MAX:g} V"
    if not ptat >= PTAT_MIN:
        return f"the PTAT node is at {ptat:.4f} V, below {PTAT_MIN:g} V"
    if not ptat <= PTAT_MAX:
        return f"the PTAT node is at {ptat:.4f} V, above {PTAT_MAX:g} V"
    return None


class TopBench:
    """vref_top in its fixture, one ngspice session for one sample."""

    def __init__(self, title, root=None, env=os.environ):
        self.root = Path(root or Path.cwd())  # signoff starts benches in the project root
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            if not env.get(key):
                raise RuntimeError(f"{key} is not set: run this bench through signoff")
        self.dir = Path(env["SIGNOFF_DIR"]).resolve()
        self.dir.mkdir(parents=True, exist_ok=True)
        header = self.dir / "bench_header.spice"
        header.write_text(patch_header(Path(env["SIGNOFF_HEADER"]).read_text(), self.root / PATCHED_RESISTORS))
        netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
        levels = self.dir / "bench_levels.spice"
        levels.write_text(top_levels(netlist.read_text(), self.root / "ip"))
        self.nodeset = self.dir / "bench_nodeset.spice"
        self.nodeset.write_text(NO_NODESET)
        self.deck = self.dir / "bench.sp"
        self.deck.write_text(deck_text(title, header.resolve(), netlist, levels.resolve(),
                                        (self.root / FIXTURE).resolve(), self.nodeset.resolve()))
        self.anchored = False
        self.anchoring = True
        self.vdd = None  # the header's, the corner's supply, until supply() sets one
        self.reltol = DEFAULT_RELTOL
        self.runs = 0
        self.ops = 0
        self.sweeps = 0
        self.swept = 0
        self.fallbacks = 0
        self.started = time.monotonic()
        os.chdir(self.dir)  # ngspice writes files of its own (bsim4v5.out) into the working folder
        self.session = Session(log_path=self.dir / "ngspice.log")
        self.session.load(str(self.deck))

    def supply(self, vdd):
        """Supply in volts for the next analyses, kept across a reload of the deck.

        The fixture's source vsup takes the header's parameter vdd (the corner's), and the logic pins follow it.
        """
        if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not (math.isfinite(vdd) and vdd > 0):
            raise ValueError(f"supply {vdd!r} is not a positive number of volts")
        self.vdd = float(vdd)
        self.session.alter(vdd=self.vdd)

    def _reload(self):
        """Load the deck again (the header's supply comes back with it), then the supply that was set."""
        self.session.load(str(self.deck))
        if self.vdd is not None:
            self.session.alter(vdd=self.vdd)

    def set(self, code, mode, temp):
        """Trim codes, mode ('00'..'11') and temperature for the next analysis.

        code: Codes(ptat, out), or a PTAT code alone with the output trim at its mid code.
        """
        codes = as_codes(code)
        levels = bits(codes.ptat)
        levels.update(m0=MODES[mode] & 1, m1=MODES[mode] >> 1, ocode=codes.out)
        self.session.alter(**levels)
        self.session.command(f"option reltol={self.reltol:g}")
        self.session.command(f"option temp={temp:g}")

    def settle(self, code, mode, temp):
        """Final VREF, TPIN and PTAT of a start-up transient at this code, mode ('00'..'11') and temperature."""
        self.set(code, mode, temp)
        # power up from the all-zero state: the unpowered operating point can hold an xhigh_po
        # resistor at a false solution (the PTAT node at 93 V was seen)
        waves = self.session.tran(STEP, TPIN_STOP if mode == "11" else STOP, list(NODES.values()),
                                  uic=True, max_step=MAX_STEP, keep=self.anchoring and not self.anchored)
        self.runs += 1
        self._anchor(waves.get("voltages"))
        t = waves["time"]
        point = {name: float(waves[key][-1]) for name, key in NODES.items()}
        point["vref_moved"] = abs(point["vref"] - float(np.interp(t[-1] - SETTLE_WINDOW, t, waves["vref"])))
        point["tpin_moved"] = abs(point["tpin"] - float(np.interp(t[-1] - SETTLE_WINDOW, t, waves["tpin"])))
        return point

    def steady(self, code, mode, temp):
        """VREF, TPIN and PTAT as the DC operating point at this code, mode and temperature.

        Raises NgspiceError where ngspice found no DC solution or reached it only by its transient fallback.
        """
        self.set(code, mode, temp)
        said = self.session.command("op")
        if any(TRANSIENT_OP.search(line) for line in said):
            self.session.command("destroy all")
            raise NgspiceError("the operating point came from ngspice's transient fallback, not a DC solution")
        point = {name: float(self.session.vector(key)[0]) for name, key in NODES.items()}
        volts = self.session.voltages() if self.anchoring and not self.anchored else None
        self.session.command("destroy all")
        self.ops += 1
        self._anchor(volts, point)
        # a DC solution does not move
        point["vref_moved"] = point["tpin_moved"] = 0.0
        return point

    def temperature_sweep(self, code, mode, temps, figure="vref"):
        """{temp: point} of the running state at this code and mode, from one DC sweep of temperature.

        temps must be evenly spaced and sorted. The sweep's first point is solved as an operating point is,
        every later one from its neighbour. A point outside the running window, or a sweep that ngspice failed or
        reached only by its transient fallback, is taken point by point as running() does, withheld unless the
        figure's node has settled.
        """
        temps = [float(t) for t in temps]
        step = _even_step(temps)
        self.set(code, mode, temps[0])
        points = {}
        try:
            self.session.command(f"option reltol={min(SWEEP_RELTOL, self.reltol):g}")
            said = self.session.command(f"dc temp {temps[0]:g} {temps[-1]:g} {step:g}")
            if any(TRANSIENT_OP.search(line) for line in said):
                raise NgspiceError("the sweep's first point came from ngspice's transient fallback")
            swept = self.session.vector(TEMP_SWEEP)
            vectors = {name: self.session.vector(key) for name, key in NODES.items()}
            if len(swept) != len(temps) or any(abs(a - b) > 1e-6 for a, b in zip(swept, temps)):
                raise NgspiceError(f"the sweep ran {len(swept)} temperatures, not the {len(temps)} asked for")
            for i, temp in enumerate(temps):
                point = {name: float(vector[i]) for name, vector in vectors.items()}
                point["vref_moved"] = point["tpin_moved"] = 0.0
                points[temp] = point
            self.sweeps += 1
        except NgspiceError as err:
            print(f"temperature sweep not taken (code {code}, mode {mode}): {str(err).splitlines()[0]}; "
                  "point by point instead", flush=True)
        finally:
            self.session.command("destroy all")
            self.session.command(f"option reltol={self.reltol:g}")
        # ngspice 45 once gave VREF alone as 0 V at one swept point (tt, -30 degC) with every other node on
        # its curve: a point outside the running window is taken again as an operating point
        for temp in temps:
            point = points.get(temp)
            if point is not None and operating(point["vref"], point["ptat"]) is None:
                self.swept += 1
                continue
            if point is not None:
                print(f"swept point not taken (code {code}, mode {mode}, {temp:g} degC): "
                      f"{operating(point['vref'], point['ptat'])}", flush=True)
            points[temp] = self.running(code, mode, temp, figure)
        return points

    def over_temperature(self, code, mode, grid, extra=(), figure="vref"):
        """{temp: point}: the extra temperatures one by one, then the evenly spaced grid from one temperature sweep."""
        grid = [float(temp) for temp in grid]
        points = {float(temp): self.running(code, mode, float(temp), figure) for temp in extra
                  if float(temp) not in grid}
        points.update(self.temperature_sweep(code, mode, grid, figure))
        return points

    def _anchor(self, volts, point=None):
        """Once, from the first reading in the running state: write every node as a .nodeset and reload the deck.

        From the nodesets ngspice solves a later operating point of the sample directly, in about 1 s,
        where from its own guess it needs gmin stepping on the resistor array, about 8 s.
        """
        if self.anchored or volts is None or not self.anchoring:
            return
        point = point or {name: volts.get(key, math.nan) for name, key in NODES.items()}
        if operating(point["vref"], point["ptat"]) is not None:
            return
        self.nodeset.write_text(nodeset_text(volts))
        self._reload()
        self.anchored = True
        self.reltol = ANCHORED_RELTOL

    def release(self):
        """From here on, every operating point starts from ngspice's own guess (for checks of the nodesets)."""
        self.anchoring = False
        if self.anchored:
            self.nodeset.write_text(NO_NODESET)
            self._reload()
            self.anchored = False
            self.reltol = DEFAULT_RELTOL

    def running_after_power_up(self, code, mode, temp, figure="vref"):
        """settle(), withheld unless the circuit runs and the figure's node has settled."""
        return self.check(self.settle(code, mode, temp), code, mode, temp, figure)

    def running(self, code, mode, temp, figure="vref"):
        """The circuit's running state at this code, mode and temperature; withheld unless it runs and has settled.

        The DC operating point is taken where it is the running state; where ngspice finds none, or finds a
        dead or false state (the core's zero-current state, a false resistor solution), the circuit is
        powered up from zero instead, as the first reading of every sample is.
        """
        try:
            point = self.steady(code, mode, temp)
            reason = operating(point["vref"], point["ptat"])
        except NgspiceError as err:
            reason = str(err).splitlines()[0]
        if reason is None:
            return point
        self.fallbacks += 1
        print(f"operating point not taken (code {code}, mode {mode}, {temp:g} degC): {reason}; powered up instead",
              flush=True)
        return self.running_after_power_up(code, mode, temp, figure)

    @staticmethod
    def check(point, code, mode, temp, figure="vref"):
        where = f"(code {code}, mode {mode}, {temp:g} degC)"
        reason = operating(point["vref"], point["ptat"])
        if reason:
            raise Withheld(f"{reason} {where}")
        if point[f"{figure}_moved"] > SETTLE_TOLERANCE:
            raise Withheld(f"{figure.upper()} still moved {point[f'{figure}_moved'] * 1e3:.3f} mV in the last "
                           f"{SETTLE_WINDOW * 1e6:g} us {where}")
        return point

    def summary(self):
        return (f"{self.ops} operating points, {self.swept} points of {self.sweeps} temperature sweeps and "
                f"{self.runs} power-up transients ({self.fallbacks} where the operating point was not taken) "
                f"in {time.monotonic() - self.started:.1f} s")


def _even_step(temps):
    """The step of a sorted, evenly spaced list of two or more temperatures."""
    if len(temps) < 2:
        raise ValueError(f"a sweep needs two or more temperatures, not {len(temps)}")
    step = temps[1] - temps[0]
    if not step > 0 or any(abs((b - a) - step) > 1e-9 for a, b in zip(temps, temps[1:])):
        raise ValueError(f"temperatures {temps} are not sorted and evenly spaced")
    return step


UNTRIMMED = Codes(PTAT_CODE, OUT_MID)


def production_trim(bench, temp=TRIM_TEMP, power_up=True):
    """Print the operating values and the untrimmed error, then trim as production does; returns the OutputTrim.

    The untrimmed state is the PTAT code that production holds with the output trim at its mid code.
    power_up: the first reading is a power-up from zero (else the running state as running() takes it).
    """
    start = bench.settle(UNTRIMMED, "00", temp) if power_up else bench.running(UNTRIMMED, "00", temp)
    report("vref_op_v", start["vref"])
    report("ptat_v", start["ptat"])
    bench.check(start, UNTRIMMED, "00", temp)
    report("untrimmed_err_pct", err_pct(start["vref"]))
    result = output_trim(lambda out: bench.running(Codes(PTAT_CODE, out), "11", temp, figure="tpin")["tpin"])
    print("trim readings on TPIN, PTAT code {}, (output code:volts): ".format(result.ptat)
          + ", ".join(f"{c}:{v:.6f}" for c, v in result.record), flush=True)
    report("code", result.ptat)
    report("out_code", result.code)
    report("trim_reads", len(result.record))
    return result


def report(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}", flush=True)


def main(body):
    """Run a bench body; a withheld figure or a failed simulation exits non-zero with a plain reason."""
    try:
        body()
    except Withheld as why:
        print(f"no figures: {why}", flush=True)
        sys.exit(1)
    except TrimError as err:
        if isinstance(err.__cause__, Withheld):
            print(f"no figures: {err.__cause__}", flush=True)
        else:
            print(f"trim search failed: {err}", flush=True)
        sys.exit(1)
    except (NgspiceError, ValueError, FileNotFoundError, RuntimeError) as err:
        print(f"simulation failed: {err}", flush=True)
        sys.exit(2)
