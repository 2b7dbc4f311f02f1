"""Command bench: vref_ctrl as the stock flow routed it, timed with OpenSTA one Liberty view at a time, and its violations."""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, os.getcwd())

from scripts.verilog_to_spice import NetlistError, parse  # noqa: E402

DESIGN = "vref_ctrl"
FLOW = Path("build/flow")
RESULTS = FLOW / "results/sky130hd" / DESIGN / "base"
REPORTS = FLOW / "reports/sky130hd" / DESIGN / "base"
LOGS = FLOW / "logs/sky130hd" / DESIGN / "base"
SDC = Path("flow/constraint.sdc")
# the flow's corners, one Liberty view each; slow is the worse of ss cold and ss hot
VIEWS = {"slow_cold": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
         "slow_hot": "sky130_fd_sc_hd__ss_100C_1v60.lib",
         "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
GROUPS = {"slow": ("slow_cold", "slow_hot"), "fast": ("fast",)}
DERATE_EARLY = 0.95
DERATE_LATE = 1.05
STA_SECONDS = 300
AGREE_NS = 1e-3  # the worst endpoint against the timer's own worst slack


class FlowError(Exception):
    """The flow's results or reports are missing, or a report can't be read."""


def read(path):
    if not Path(path).is_file():
        raise FlowError(f"{path} is missing: run the flow (flow/run.sh)")
    return Path(path).read_text(errors="replace")


def last_number(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError(f"no {what} in the log")
    return int(found[-1])


def drc_count(report, log):
    """Routing violations: the detailed router's report, which must agree with its last count in the log."""
    in_log = last_number(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log,
                         "'Number of violations' from the detailed router")
    if "Complete detail routing" not in log:
        raise FlowError("the detailed router did not finish")
    entries = len(re.findall(r"^violation type:", report, re.MULTILINE))
    leftover = [line for line in report.splitlines()
                if line.strip() and not line.strip().startswith(("violation type:", "srcs:", "bbox ="))]
    if leftover:
        raise FlowError(f"unread line in the DRC report: '{leftover[0][:60]}'")
    if entries != in_log:
        raise FlowError(f"the DRC report lists {entries} violations, the router's log {in_log}")
    return entries


def antenna_count(log):
    """Antenna violations (nets) of the last check after routing."""
    nets = last_number(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", log, "antenna check")
    tail = log[log.rfind("Complete detail routing"):] if "Complete detail routing" in log else ""
    if not re.search(r"ANT-0002", tail):
        raise FlowError("no antenna check after detailed routing")
    return nets


def unrouted_count(report):
    """Nets without wires, from flow/unrouted.tcl's report."""
    totals = re.findall(r"^unrouted nets = (\d+)\s*$", report, re.MULTILINE)
    if len(totals) != 1:
        raise FlowError(f"the unrouted-net report has {len(totals)} totals, not one")
    names = re.findall(r"^unrouted (\S+)\s*$", report, re.MULTILINE)
    others = [line for line in report.splitlines() if line.strip() and not line.startswith("unrouted ")]
    if others:
        raise FlowError(f"unread line in the unrouted-net report: '{others[0][:60]}'")
    if len(names) != int(totals[0]):
        raise FlowError(f"the unrouted-net report names {len(names)} nets and counts {totals[0]}")
    return int(totals[0])


def flow_libraries(log):
    """{view: [Liberty files]} as the flow read them for routing; each view must be its own kit file."""
    libs = {}
    for corner, path in re.findall(r"^read_liberty -corner (\S+) (\S+)\s*$", log, re.MULTILINE):
        libs.setdefault(corner, []).append(path)
    missing = [view for view in VIEWS if view not in libs]
    if missing:
        raise FlowError(f"the flow read no Liberty for corner {', '.join(missing)}: "
                        f"CORNERS = {' '.join(VIEWS)}")
    for view, name in VIEWS.items():
        if [Path(p).name for p in libs[view]] != [name]:
            raise FlowError(f"corner {view} read {', '.join(Path(p).name for p in libs[view])}, not {name}")
    return libs


def sta_script(libs, netlist, sdc, spef):
    lines = ["set clock_tree_built 1"]
    lines += [f"read_liberty {lib}" for lib in libs]
    lines += [f"read_verilog {netlist}", f"link_design {DESIGN}", f"read_sdc {sdc}", f"read_spef {spef}",
              f"set_timing_derate -early {DERATE_EARLY}", f"set_timing_derate -late {DERATE_LATE}",
              'puts "== annotation"', "report_parasitic_annotation -report_unannotated",
              'puts "== setup check"', "check_setup -verbose",
              'puts "== worst"', "report_worst_slack -max -digits 4", "report_worst_slack -min -digits 4",
              'puts "== max endpoints"',
              "report_checks -path_delay max -format end -group_path_count 1000 -digits 4",
              'puts "== min endpoints"',
              "report_checks -path_delay min -format end -group_path_count 1000 -digits 4",
              'puts "== end"']
    return "\n".join(lines) + "\n"


def sections(output):
    """{name: text} between the script's '== name' markers; all must be there."""
    parts = re.split(r"^== (.+)$", output, flags=re.MULTILINE)
    found = {parts[i].strip(): parts[i + 1] for i in range(1, len(parts) - 1, 2)}
    need = ("annotation", "setup check", "worst", "max endpoints", "min endpoints", "end")
    missing = [name for name in need if name not in found]
    if missing:
        raise FlowError(f"OpenSTA's output lacks its {', '.join(missing)} section")
    return found


ENDPOINT = re.compile(r"^(\S+)(?: \(\S+\))?\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)\s*$")


def endpoint_slacks(text):
    """Slacks of the endpoint tables of 'report_checks -format end'; a row not read fails."""
    slacks = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or set(stripped) <= set("-") or stripped.startswith(("max_delay/setup group",
                                                                             "min_delay/hold group",
                                                                             "Required", "Endpoint")):
            continue
        match = ENDPOINT.match(stripped)
        if not match:
            raise FlowError(f"unread endpoint line: '{stripped[:60]}'")
        slack = float(match.group(4))
        if (slack < 0 and match.group(5) == "MET") or (slack > 0 and match.group(5) == "VIOLATED"):
            raise FlowError(f"slack {slack} marked {match.group(5)}")
        slacks.append(slack)
    if not slacks:
        raise FlowError("no timed endpoint")
    return slacks


def worst(values):
    if not values:
        raise FlowError("no slack to take the worst of")
    return min(values)


def timing(output, open_pins=()):
    """(setup, hold) worst slacks in ns from one corner's OpenSTA run."""
    if re.search(r"^(Error|Warning)\b", output, re.MULTILINE):
        raise FlowError("OpenSTA: " + re.search(r"^(Error|Warning)\b.*$", output, re.MULTILINE).group())
    part = sections(output)
    annotation = part["annotation"]
    counts = re.findall(r"^Found (\d+) (unannotated|partially unannotated) drivers\.\s*$", annotation, re.MULTILINE)
    if [kind for _, kind in counts] != ["unannotated", "partially unannotated"]:
        raise FlowError("the parasitic annotation report is not read")
    listed = [line.strip() for line in annotation.splitlines()
              if line.strip() and not line.startswith("Found ")]
    if len(listed) != int(counts[0][0]) + int(counts[1][0]):
        raise FlowError("the parasitic annotation report lists a different number of drivers than it counts")
    unloaded = [pin for pin in listed if pin not in open_pins]
    if unloaded or int(counts[1][0]):
        raise FlowError(f"nets without parasitics: {', '.join(unloaded) or counts[1][0] + ' partial'}")
    if part["setup check"].strip():
        raise FlowError("check_setup: " + part["setup check"].strip().splitlines()[0])
    worst_max = re.findall(r"^worst slack max (-?\d+\.\d+)\s*$", part["worst"], re.MULTILINE)
    worst_min = re.findall(r"^worst slack min (-?\d+\.\d+)\s*$", part["worst"], re.MULTILINE)
    if len(worst_max) != 1 or len(worst_min) != 1:
        raise FlowError("OpenSTA's worst slacks are not read")
    setup = worst(endpoint_slacks(part["max endpoints"]))
    hold = worst(endpoint_slacks(part["min endpoints"]))
    for side, mine, theirs in (("setup", setup, float(worst_max[0])), ("hold", hold, float(worst_min[0]))):
        if abs(mine - theirs) > AGREE_NS:
            raise FlowError(f"worst {side} endpoint {mine} ns against OpenSTA's worst slack {theirs} ns")
    return setup, hold


def figures(outputs, open_pins=()):
    """{name: ns}: setup and hold at each view, then each group's worst, from OpenSTA's output at each view."""
    missing = [view for view in VIEWS if view not in outputs]
    if missing:
        raise FlowError(f"no OpenSTA output at {', '.join(missing)}")
    found = {}
    for view in VIEWS:
        try:
            found[f"setup_{view}_ns"], found[f"hold_{view}_ns"] = timing(outputs[view], open_pins)
        except FlowError as err:
            raise FlowError(f"{view}: {err}") from None
    for group, views in GROUPS.items():
        for side in ("setup", "hold"):
            found[f"{side}_{group}_ns"] = worst([found[f"{side}_{view}_ns"] for view in views])
    return found


class OpenPins:
    """instance/PIN holds if the netlist connects that pin to no net (the tree's dummy loads)."""

    def __init__(self, netlist_text):
        module = parse(netlist_text, DESIGN)
        self.connected = {inst: {pin for pin, net in pins.items() if net} for _, inst, pins in module["instances"]}

    def __contains__(self, pin):
        inst, _, name = pin.rpartition("/")
        return inst in self.connected and name not in self.connected[inst]


def run_sta(corner, libs, work):
    script = work / f"sta_{corner}.tcl"
    script.write_text(sta_script(libs, (RESULTS / "6_final.v").resolve(), SDC.resolve(),
                                 (RESULTS / "6_final.spef").resolve()))
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=STA_SECONDS,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise FlowError(f"OpenSTA at {corner} ran past {STA_SECONDS} s")
    output = done.stdout + done.stderr
    (work / f"sta_{corner}.log").write_text(output)
    if done.returncode != 0:
        raise FlowError(f"OpenSTA at {corner} exited {done.returncode}: {output.strip().splitlines()[-1:]}")
    return output


def body():
    for path in (RESULTS / "6_final.v", RESULTS / "6_final.spef", RESULTS / "6_final.odb", SDC):
        read(path)
    route_log = read(LOGS / "5_2_route.log")
    libs = flow_libraries(route_log)
    work = Path(os.environ.get("SIGNOFF_DIR") or FLOW / "sta")
    work.mkdir(parents=True, exist_ok=True)
    open_pins = OpenPins(read(RESULTS / "6_final.v"))
    outputs = {}
    for view in VIEWS:
        print(f"{view}: {', '.join(Path(p).name for p in libs[view])}, SPEF from the flow, "
              f"derate {DERATE_EARLY}/{DERATE_LATE}", flush=True)
        outputs[view] = run_sta(view, libs[view], work)
    found = figures(outputs, open_pins)
    for name, value in found.items():
        print(f"{name} = {value:.4f}", flush=True)
    drc = drc_count(read(REPORTS / "5_route_drc.rpt"), route_log)
    antenna = antenna_count(route_log)
    read(REPORTS / "drt_antennas.log")
    unrouted = unrouted_count(read(REPORTS / "5_route_unrouted.rpt"))
    print(f"routing DRC {drc}, antenna {antenna}, unrouted nets {unrouted}", flush=True)
    print(f"violations = {drc + antenna + unrouted}", flush=True)


if __name__ == "__main__":
    try:
        body()
    except (FlowError, NetlistError, OSError) as err:
        print(f"no figures: {err}", flush=True)
        sys.exit(1)
