"""Command bench: the Verilog-A model's parameters from block simulations, then the model against the whole circuit."""
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.getcwd())

from vref import modelfit as fit  # noqa: E402
from vref.modelfit import model_card  # noqa: E402
from vref.tempsearch import grids  # noqa: E402
from vref.topbench import TRIM_TEMP, TopBench, main, patch_header, production_trim, report  # noqa: E402
from vref.trimsearch import MID_CODE, OUT_BITS, OUT_CODES, OUT_MID, PTAT_CODE, TESTER_LOAD, Codes, as_codes, bits, \
    out_bits, output_trim  # noqa: E402

OSDI = "build/model/vref.osdi"
TNOM = TRIM_TEMP
BLOCK_TEMPS = [-40, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125]
KTAP = 0.75  # R2B over R2, by the units of vref_res
# the supply's range at every corner (the slow and fast corners' supplies): kline is fitted across it
SUPPLY_LOW, SUPPLY_HIGH = 1.62, 1.98
NGSPICE_SECONDS = 600

# running levels that the blocks are held at: node A's VBE and its fall, VREF, the amplifier's bias line
VBE_27 = 0.6785
VBE_SLOPE = -1.79e-3
VREF_LEVEL = 0.751
IBA_LEVEL = 0.728
GP_BELOW_VDD = 1.05
LEG_27 = 2.38e-6
LEG_SLOPE = 2.2e-3  # per K, relative

HEAD = """.control
set num_threads=1
set appendwrite
set wr_singlescale
"""


def vbe_expr():
    return f"{VBE_27}{VBE_SLOPE:+g}*(temper-{TNOM:g})"


class Blocks:
    """The leaves alone, each in a small deck run by ngspice in batch mode; one op a temperature."""

    def __init__(self, folder, header, netlist, vdd, temps=BLOCK_TEMPS):
        self.dir = Path(folder)
        self.dir.mkdir(parents=True, exist_ok=True)
        self.header, self.netlist, self.vdd, self.temps = header, netlist, vdd, list(temps)

    def run(self, name, circuit, steps, vectors):
        """Run `steps` (control lines) at each temperature, after which `vectors` are written; rows by temperature."""
        out = self.dir / f"{name}.txt"
        if out.exists():
            out.unlink()
        loop = " ".join(f"{t:g}" for t in self.temps)
        deck = (f"cavern-vref model block {name}\n.include {self.header}\n.include {self.netlist}\n{circuit}\n"
                f"{HEAD}{steps.get('before', '')}"
                f"foreach t {loop}\n  option temp=$t\n  let temp_c = $t\n{steps['each']}"
                f"  wrdata {out.name} temp_c {' '.join(vectors)}\nend\n.endc\n.end\n")
        (self.dir / f"{name}.sp").write_text(deck)
        try:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.dir, capture_output=True, text=True,
                                  timeout=NGSPICE_SECONDS)
        except subprocess.TimeoutExpired:
            raise RuntimeError(f"block {name}: ngspice ran past {NGSPICE_SECONDS} s") from None
        (self.dir / f"{name}.log").write_text(done.stdout + done.stderr)
        bad = [line for line in (done.stdout + done.stderr).splitlines()
               if line.lower().startswith(("error", "fatal")) or "singular matrix" in line.lower()
               or "no convergence" in line.lower() or "timestep too small" in line.lower()]
        if done.returncode != 0 or bad:
            raise RuntimeError(f"block {name}: ngspice failed ({done.returncode}): {' | '.join(bad[:3])}")
        return read_rows(out, len(vectors), self.temps)


def read_rows(path, count, temps):
    """{temperature: [values]} from wrdata rows: a scale column, the temperature, then `count` values."""
    if not path.is_file():
        raise RuntimeError(f"{path.name} was not written")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != count + 2:
            raise RuntimeError(f"{path.name} line {number}: {len(words)} columns, not {count + 2}")
        try:
            values = [float(w) for w in words[1:]]
        except ValueError:
            raise RuntimeError(f"{path.name} line {number}: not numbers: {line.strip()}") from None
        if not all(math.isfinite(v) for v in values):
            raise RuntimeError(f"{path.name} line {number}: a value is not finite")
        rows[round(values[0], 6)] = values[1:]
    missing = [t for t in temps if round(float(t), 6) not in rows]
    if missing or len(rows) != len(temps):
        raise RuntimeError(f"{path.name}: temperatures {missing} missing, {len(rows)} rows for {len(temps)}")
    return rows


def columns(rows, temps):
    return np.array([rows[round(float(t), 6)] for t in temps]).T


def otrim_sources(code, vdd):
    """A source on each output trim pin o0..o5 at this output code."""
    return "".join(f"vo{b} o{b} 0 {level * vdd:g}\n" for b, level in enumerate(out_bits(code).values()))


def res_circuit(vdd, out):
    """vref_res with R1's trim segments (all bits 0) and R3's output trim segments at this output code; the
    nodes held at their running levels."""
    return f"""xr va ta vb tb r1e vref r3e 0 vref_res
xt r1e eb t0 t1 t2 t3 t4 vdd 0 vref_trim
xo r3e 0 o0 o1 o2 o3 o4 o5 vdd vref_otrim
{otrim_sources(out, vdd)}vdd vdd 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
bva va 0 v = {vbe_expr()}
bvb vb 0 v = {vbe_expr()}
beb eb 0 v = {vbe_expr()}-0.0544*(temper+273.15)/{TNOM + fit.CELSIUS0:g}
vvr vref 0 {VREF_LEVEL}
"""


def resistors(blocks, params):
    """R1 at code 0 and the share each trim bit takes off it, R2 and R3 (its units in vref_res and the output
    trim's segments at the mid code); all over temperature."""
    circuit = res_circuit(blocks.vdd, OUT_MID)
    each = "  op\n  let r2 = v(va)/(-i(bva))\n  let r1 = (v(vb)-v(eb))/i(beb)\n  let r3 = v(vref)/(-i(vvr))\n"
    temps = blocks.temps
    r1, r2, r3 = columns(blocks.run("res", circuit, {"each": each}, ["r1", "r2", "r3"]), temps)
    for name, values in (("r1", r1), ("r2", r2), ("r3", r3)):
        params[name], params[f"{name}tc1"], params[f"{name}tc2"] = fit.fit_tc(temps, values, TNOM)
    taken = []
    for bit in range(5):
        on = circuit.replace(f"vt{bit} t{bit} 0 0", f"vt{bit} t{bit} 0 {blocks.vdd}")
        (with_bit,) = columns(blocks.run(f"res_bit{bit}", on, {"each": each}, ["r1"]), temps)
        taken.append(r1 - with_bit)
        params[f"dr{bit}"] = fit.fit_tc(temps, taken[-1], TNOM)[0]
        if params[f"dr{bit}"] <= 0:
            raise RuntimeError(f"trim bit {bit} does not lower R1")
    _, params["drtc1"], params["drtc2"] = fit.fit_tc(temps, sum(taken), TNOM)


def output_weights(blocks, params):
    """Each output bit's share of R3: vref_res's R3 in series with the output trim's segments (vref_otrim), at the
    mid code and with each bit alone toggled from it, VREF's level across; worst spread of a share over
    temperature, relative."""
    each = "  op\n  let r3 = v(vref)/(-i(vvr))\n"
    temps = blocks.temps
    (mid,) = columns(blocks.run("r3_mid", res_circuit(blocks.vdd, OUT_MID), {"each": each}, ["r3"]), temps)
    toggled = [columns(blocks.run(f"r3_bit{b}", res_circuit(blocks.vdd, OUT_MID ^ 1 << b), {"each": each}, ["r3"]),
                       temps)[0] for b in range(OUT_BITS)]
    shares, spread = fit.bit_shares(temps, mid, toggled, TNOM)
    params.update({f"ow{b}": w for b, w in enumerate(shares)})
    return spread


def r1_expr(params, code):
    dt = f"(temper-{TNOM:g})"
    taken = sum(params[f"dr{b}"] for b in range(5) if code >> b & 1)
    return (f"({params['r1']:.9g}*(1{params['r1tc1']:+.9g}*{dt}{params['r1tc2']:+.9g}*{dt}^2)"
            f"-{taken:.9g}*(1{params['drtc1']:+.9g}*{dt}{params['drtc2']:+.9g}*{dt}^2))")


def transistors(blocks, params):
    """Q1's VBE at the core's current and 1.25 times it, and Q2's at the same current as Q1."""
    current = f"{{k}}*1.012*8.617333e-5*(temper+273.15)*ln(8)/{r1_expr(params, MID_CODE)}"
    circuit = f""".param k=1
xq ea eb er 0 vref_bjt
bea 0 ia i = {current}
vma ia ea 0
beb 0 ib i = {current}
vmb ib eb 0
ber 0 er i = {current}
"""
    each = "  op\n  let ie = i(vma)\n  let dvbe = v(ea)-v(eb)\n  let dvber = v(er)-v(ea)\n"
    temps = blocks.temps
    samples = []
    for level in (1.0, 1.25):
        steps = {"before": f"alterparam k = {level}\nreset\n", "each": each}
        rows = blocks.run(f"bjt_{level:g}", circuit, steps, ["ie", "v(ea)", "dvbe", "dvber"])
        samples.append(columns(rows, temps))
    currents = np.concatenate([s[0] for s in samples])
    vbe = np.concatenate([s[1] for s in samples])
    pnp = fit.fit_pnp(temps * 2, currents, vbe, TNOM)
    params.update(nf=pnp["nf"], is0=pnp["is0"], xti=pnp["xti"], eg=pnp["eg"], na=8.0)
    # the replica is one unit where Q1 is several: its VBE over Q1's at the same current gives their area ratio
    v_ea, dvber = samples[0][1], samples[0][3]
    params["nrep"] = fit.area_ratio(temps, v_ea + dvber, v_ea, pnp["nf"])
    nd = samples[0][2] / (fit.thermal_voltage(temps) * math.log(8.0))
    params["nd"], params["ndtc"], params["ndtc2"] = fit.fit_tc(temps, nd, TNOM)
    return pnp["worst_v"]


def mirror(blocks, params):
    """The VREF and replica legs against leg A, with GP servoed to the core's current; at the supply's two ends."""
    target = f"{LEG_27:g}*(1+{LEG_SLOPE:g}*(temper-{TNOM:g}))"
    circuit = f"""xm vdd 0 gp va vb vref vber iba vref_mirror
vdd vdd 0 {{vsup}}
.param vsup={blocks.vdd}
bsa va 0 v = {vbe_expr()}
bsb vb 0 v = {vbe_expr()}
vsr vref 0 {VREF_LEVEL}
bsv vber 0 v = {vbe_expr()}
vsi iba 0 {IBA_LEVEL}
bgp gp 0 v = max(0.2, min(v(vdd)-0.2, v(vdd)-{GP_BELOW_VDD:g} + 1e8*(i(bsa) - {target})))
"""
    # the servo is clamped: unclamped, it settled on a state with GP far below VSS, where the cascode
    # bias had collapsed, at 65 degC and above
    each = "  op\n  let m3 = i(vsr)/i(bsa)\n  let mr = i(bsv)/i(bsa)\n  let lega = i(bsa)\n"
    temps = blocks.temps
    m3, mr, lega = columns(blocks.run("mirror", circuit, {"each": each}, ["m3", "mr", "lega"]), temps)
    want = LEG_27 * (1 + LEG_SLOPE * (np.asarray(temps) - TNOM))
    if np.max(np.abs(lega / want - 1)) > 0.01 or np.max(np.abs(m3 - 1)) > 0.01:
        raise RuntimeError("the mirror block missed its current or its ratio is off by 1%: "
                           f"leg A {np.min(lega) * 1e6:.3f} to {np.max(lega) * 1e6:.3f} uA, "
                           f"VREF leg ratio {np.min(m3):.5f} to {np.max(m3):.5f}")
    params["m3"], params["m3tc1"], params["m3tc2"] = fit.fit_tc(temps, m3, TNOM)
    params["mr"] = float(np.mean(mr))
    ends = {}
    for vsup in (SUPPLY_LOW, SUPPLY_HIGH):
        steps = {"before": f"alterparam vsup = {vsup:g}\nreset\n", "each": each}
        rows = blocks.run(f"mirror_vdd{vsup:g}", circuit, steps, ["m3", "mr", "lega"])
        ends[vsup] = columns(rows, temps)[0]
    return fit.slope([SUPPLY_LOW, SUPPLY_HIGH], [float(np.mean(ends[SUPPLY_LOW])), float(np.mean(ends[SUPPLY_HIGH]))])


def amplifier(blocks, params):
    """The error amplifier's offset at the taps, output held where GP sits; at the corner's supply and at the
    supply's two ends."""
    circuit = f"""vsup vdd 0 {{vsup}}
.param vsup={blocks.vdd}
iib vdd ib 1u
bcm cm 0 v = {KTAP}*({vbe_expr()})
berr nerr 0 v = 1000*(v(vdd)-{GP_BELOW_VDD}-v(out))
rservo nerr nd 1e12
cservo nd 0 1000
bdiff inp 0 v = v(cm)+1e-3*v(nd)
vinn inn cm 0
xpair d1 d2 s inp inn s vref_pair
xamp vdd 0 inp inn out ib d1 d2 s vref_amp
"""
    each = "  op\n  let vos = 1e-3*v(nd)\n"
    temps = blocks.temps
    offsets = {}
    for name, vsup in (("amp", blocks.vdd), ("amp_vdd_low", SUPPLY_LOW), ("amp_vdd_high", SUPPLY_HIGH)):
        steps = {"before": f"alterparam vsup = {vsup:g}\nreset\n", "each": each}
        offsets[name] = columns(blocks.run(name, circuit, steps, ["vos"]), temps)[0]
    # the amplifier's positive input is tap B: node B sits vos / ktap above node A
    params["vos"] = -float(np.mean(offsets["amp"]))
    params["ktap"] = KTAP
    params["etap"] = 0.0  # the taps' ratio error: none without mismatch
    return -fit.slope([SUPPLY_LOW, SUPPLY_HIGH],
                      [float(np.mean(offsets["amp_vdd_low"])), float(np.mean(offsets["amp_vdd_high"]))])


def correction(blocks, params):
    """The PTAT node, its source resistance, and the correction current into VREF held at its level; the current
    also at the supply's two ends."""
    circuit = f"""vdd vdd 0 {{vsup}}
.param vsup={blocks.vdd} en=1 iload=0
ben en 0 v = {{en}}*v(vdd)
vvr vref 0 {VREF_LEVEL}
iptat 0 ptat {{iload}}
xc vdd 0 vref ptat en su psns vref_curv
bkick su 0 i = 0.5u/(1+exp((v(psns)-0.45)/0.005))
.nodeset v(su)={blocks.vdd - 0.6:g} v(psns)=0.68
"""
    each = "  op\n  let inl = i(vvr)\n"
    temps = blocks.temps
    runs = {}
    for name, alters in (("curv", ""), ("curv_load", "alterparam iload = 10n\n"), ("curv_off", "alterparam en = 0\n"),
                         ("curv_vdd_low", f"alterparam vsup = {SUPPLY_LOW:g}\n"),
                         ("curv_vdd_high", f"alterparam vsup = {SUPPLY_HIGH:g}\n")):
        steps = {"before": alters + ("reset\n" if alters else ""), "each": each}
        runs[name] = columns(blocks.run(name, circuit, steps, ["inl", "v(ptat)", "v(psns)"]), temps)
    inl, vptat, psns = runs["curv"]
    if np.min(psns) < 0.3:
        raise RuntimeError(f"the PTAT cell did not start: its emitter at {np.min(psns):.3f} V")
    params["vp0"], params["vptc"], params["vptc2"] = fit.fit_ptat(temps, vptat, TNOM)
    fitted = fit.ptat(temps, params["vp0"], params["vptc"], params["vptc2"], TNOM)
    print(f"fit: PTAT node within {np.max(np.abs(fitted - vptat)) * 1e3:.3f} mV", flush=True)
    knee = fit.fit_knee(vptat, inl)
    params.update(vknee=knee["vknee"], wknee=knee["wknee"], ginl=knee["ginl"])
    params["rptat"] = float(np.mean((runs["curv_load"][1] - vptat) / 10e-9))
    off = float(np.max(np.abs(runs["curv_off"][0])))
    slope = fit.slope([SUPPLY_LOW, SUPPLY_HIGH],
                      [float(np.mean(runs["curv_vdd_low"][0])), float(np.mean(runs["curv_vdd_high"][0]))])
    return knee["worst_a"], off, slope


def switch(blocks, params):
    """The test mux's VREF switch in mode 11, 10 mV across it."""
    circuit = f"""vdd vdd 0 {blocks.vdd}
vm0 tm0 0 {blocks.vdd}
vm1 tm1 0 {blocks.vdd}
vp ptat 0 0.35
vb vber 0 {VBE_27}
vr vref 0 {VREF_LEVEL}
vt tpin 0 {VREF_LEVEL - 0.01:g}
xm vdd 0 tm0 tm1 ptat vber vref tpin en vref_tmux
"""
    each = "  op\n  let ron = 0.01/i(vt)\n"
    (ron,) = columns(blocks.run("mux", circuit, {"each": each}, ["ron"]), blocks.temps)
    if np.any(ron <= 0):
        raise RuntimeError("the VREF switch passes no current in mode 11")
    params["ron"] = float(np.mean(ron))


def line_coefficient(params, dm3_dvdd, dvos_dvdd, dinl_dvdd):
    """VREF's change per volt of supply from the mirror's ratio, the amplifier's offset and the correction, at 27 C."""
    r1 = params["r1"] - params["dr4"]
    dvref_dvos = -params["r3"] * params["m3"] * (1 / r1 + 1 / params["r2"]) / params["ktap"]
    leg = VREF_LEVEL / params["r3"]
    return params["r3"] * leg * dm3_dvdd + dvref_dvos * dvos_dvdd + params["r3"] * dinl_dvdd


def model_deck(card, osdi, vdd, codes, mode, temps, out):
    codes = as_codes(codes)
    levels = bits(codes.ptat)
    m0, m1 = int(mode[1]), int(mode[0])
    pins = " ".join(f"t{b}" for b in range(5))
    opins = " ".join(f"o{b}" for b in range(OUT_BITS))
    sources = "".join(f"vt{b} t{b} 0 {levels[f'b{b}'] * vdd:g}\n" for b in range(5))
    loop = " ".join(f"{t:g}" for t in temps)
    return f"""cavern-vref model at PTAT code {codes.ptat}, output code {codes.out}, mode {mode}
{card}
vdd vdd 0 {vdd}
{sources}{otrim_sources(codes.out, vdd)}vm0 m0 0 {m0 * vdd:g}
vm1 m1 0 {m1 * vdd:g}
* the chopper off: the circuit has none
n1 vdd 0 vref tpin {pins} m0 m1 {opins} 0 vrefm
rtp tpin 0 {TESTER_LOAD:g}
.control
pre_osdi {osdi}
set num_threads=1
set appendwrite
set wr_singlescale
foreach t {loop}
  option temp=$t
  let temp_c = $t
  op
  wrdata {out} temp_c v(vref) v(tpin)
end
.endc
.end
"""


def run_model(folder, card, osdi, vdd, codes, mode, temps):
    """{temperature: (vref, tpin)} of the model at one supply, codes (Codes, or a PTAT code) and mode."""
    codes = as_codes(codes)
    name = f"model_c{codes.ptat}_o{codes.out}_m{mode}_vdd{vdd:g}"
    (folder / f"{name}.sp").write_text(model_deck(card, osdi, vdd, codes, mode, temps, f"{name}.txt"))
    out = folder / f"{name}.txt"
    if out.exists():
        out.unlink()
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=NGSPICE_SECONDS)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in (done.stdout + done.stderr).lower():
        raise RuntimeError(f"the model run {name} failed; see {name}.log")
    return {t: tuple(v) for t, v in read_rows(out, 2, temps).items()}


def model_trim(read):
    """Production's trim on the model: read(Codes) -> TPIN in mode 11 at 27 degC; PTAT code held, the output code
    from production's step table and a verify read (trimsearch.output_trim). Returns the OutputTrim."""
    return output_trim(lambda out: read(Codes(PTAT_CODE, out)))


def body():
    root = Path.cwd()
    osdi = (root / OSDI).resolve()
    if not osdi.is_file():
        raise FileNotFoundError(f"{OSDI} is missing: run 'make model'")
    vdd = float(os.environ["SIGNOFF_VDD"])
    bench = TopBench("cavern-vref model bench: the whole circuit")
    blocks = Blocks(bench.dir / "blocks", (bench.dir / "bench_header.spice").resolve(),
                    Path(os.environ["SIGNOFF_NETLIST"]).resolve(), vdd)

    params = {"tnom": TNOM, "vdd0": vdd}
    resistors(blocks, params)
    share_spread = output_weights(blocks, params)
    vbe_worst = transistors(blocks, params)
    dm3 = mirror(blocks, params)
    dvos = amplifier(blocks, params)
    knee_worst, inl_off, dinl = correction(blocks, params)
    switch(blocks, params)
    params["kline"] = line_coefficient(params, dm3, dvos, dinl)
    card = model_card(params)
    (bench.dir / "vref_model.params").write_text(card + "\n")
    (bench.dir / "vref_model.json").write_text(json.dumps(params, indent=1, sort_keys=True) + "\n")
    print(f"fit: VBE within {vbe_worst * 1e3:.3f} mV, correction current within {knee_worst * 1e9:.3f} nA, "
          f"{inl_off * 1e9:.4f} nA in mode 11", flush=True)
    for name in ("nd", "na", "nf", "nrep", "m3", "vos", "ginl", "vknee", "kline"):
        report(f"fit_{name}", params[name])
    report("fit_vptc2", params["vptc2"])
    report("fit_q2_units", math.exp(params["nd"] * math.log(params["na"]) / params["nf"]))
    for b in range(OUT_BITS):
        report(f"fit_ow{b}", params[f"ow{b}"], digits=8)
    print(f"fit: output bit shares of R3 within {share_spread * 100:.3f}% of their 27 degC value over temperature; "
          f"codes 0 and 63 at {(fit.out_scale(0, shares_of(params)) - 1) * 100:+.3f}% and "
          f"{(fit.out_scale(OUT_CODES - 1, shares_of(params)) - 1) * 100:+.3f}% of R3", flush=True)

    # the model's own trim, as production does it
    own = model_trim(lambda c: run_model(bench.dir, card, osdi, vdd, c, "11", [TNOM])[round(TNOM, 6)][1])
    print("model trim readings on TPIN, PTAT code {} (output code:volts): ".format(own.ptat)
          + ", ".join(f"{c}:{v:.6f}" for c, v in own.record), flush=True)
    report("model_trim_code", own.code)

    # the whole circuit, trimmed at 27 C as production does, then at the tc bench's coarse grid
    code = production_trim(bench).codes
    report("model_code_less_circuit", own.code - code.out)
    temps = grids()[1]
    coarse = grids(extra=())[1]
    points = bench.over_temperature(code, "00", coarse, extra=temps)
    circuit = [points[t]["vref"] for t in temps]
    model = along(run_model(bench.dir, card, osdi, vdd, code, "00", temps), temps, 0)
    write_table(bench.dir / "model.csv", "temp_c,vref_circuit_v,vref_model_v", [temps, circuit, model])
    report("model_err_mv", compare(temps, circuit, model) * 1e3)

    # TPIN in mode 01: the PTAT node through the mux into the tester's 100 Mohm, in the circuit as in the model
    points = bench.over_temperature(code, "01", coarse, extra=temps, figure="tpin")
    circuit = [points[t]["tpin"] for t in temps]
    model = along(run_model(bench.dir, card, osdi, vdd, code, "01", temps), temps, 1)
    write_table(bench.dir / "model_tpin01.csv", "temp_c,tpin_circuit_v,tpin_model_v", [temps, circuit, model])
    report("model_tpin01_err_mv", compare(temps, circuit, model, " on TPIN in mode 01") * 1e3)

    # mode 00 at the supply's two ends: the supply term kline against the circuit's own line
    ends, worst = {}, 0.0
    for supply in (SUPPLY_LOW, SUPPLY_HIGH):
        bench.supply(supply)
        points = bench.over_temperature(code, "00", coarse, extra=temps)
        circuit = [points[t]["vref"] for t in temps]
        model = along(run_model(bench.dir, card, osdi, supply, code, "00", temps), temps, 0)
        ends[supply] = (circuit, model)
        worst = max(worst, compare(temps, circuit, model, f" at {supply:g} V"))
    bench.supply(vdd)
    write_table(bench.dir / "model_vdd.csv",
                f"temp_c,vref_circuit_{SUPPLY_LOW:g}v_v,vref_model_{SUPPLY_LOW:g}v_v,vref_circuit_{SUPPLY_HIGH:g}v_v,"
                f"vref_model_{SUPPLY_HIGH:g}v_v", [temps, *ends[SUPPLY_LOW], *ends[SUPPLY_HIGH]])
    at = temps.index(TNOM)
    print(f"VREF from {SUPPLY_LOW:g} to {SUPPLY_HIGH:g} V at {TNOM:g} degC: circuit "
          f"{(ends[SUPPLY_HIGH][0][at] - ends[SUPPLY_LOW][0][at]) * 1e3:+.3f} mV, model "
          f"{(ends[SUPPLY_HIGH][1][at] - ends[SUPPLY_LOW][1][at]) * 1e3:+.3f} mV", flush=True)
    report("model_vdd_err_mv", worst * 1e3)

    # the output trim's two ends at production's PTAT code, mode 00: the bit shares against the circuit's
    ends, worst = {}, 0.0
    for out in (0, OUT_CODES - 1):
        held = Codes(PTAT_CODE, out)
        points = bench.over_temperature(held, "00", coarse, extra=temps)
        circuit = [points[t]["vref"] for t in temps]
        model = along(run_model(bench.dir, card, osdi, vdd, held, "00", temps), temps, 0)
        ends[out] = (circuit, model)
        worst = max(worst, compare(temps, circuit, model, f" at output code {out}"))
    write_table(bench.dir / "model_otrim.csv",
                "temp_c,vref_circuit_o0_v,vref_model_o0_v,vref_circuit_o63_v,vref_model_o63_v",
                [temps, *ends[0], *ends[OUT_CODES - 1]])
    report("model_otrim_err_mv", worst * 1e3)
    print(bench.summary(), flush=True)


def shares_of(params):
    return tuple(params[f"ow{b}"] for b in range(OUT_BITS))


def along(rows, temps, column):
    """One column of the model's {temperature: (vref, tpin)} in the order of temps."""
    return [rows[round(float(t), 6)][column] for t in temps]


def compare(temps, circuit, model, where=""):
    """max |model - circuit| in volts, after printing the difference at every temperature and where it is worst."""
    worst, at = fit.worst_difference(circuit, model)
    print(f"model less circuit{where} (degC:mV): " + ", ".join(
        f"{t:g}:{(m - c) * 1e3:+.3f}" for t, c, m in zip(temps, circuit, model)), flush=True)
    print(f"worst{where} at {temps[at]:g} degC", flush=True)
    return worst


def write_table(path, header, columns):
    with open(path, "w") as f:
        f.write(header + "\n")
        for t, *values in zip(*columns):
            f.write(f"{t:g}," + ",".join(f"{v:.7f}" for v in values) + "\n")


if __name__ == "__main__":
    main(body)
