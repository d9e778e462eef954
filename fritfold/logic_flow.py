"""The logic through the kit's stock OpenROAD flow on sky130hd (command bench, no corners)."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
SLACK_TCL = ROOT / "flow" / "slack.tcl"
WORK = ROOT / "build" / "flow"
DESIGN = "fritfold_logic"
LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
SLOW, FAST = "ss_100C_1v60", "ff_n40C_1v95"   # as in flow/config.mk
TB = ROOT / "rtl" / "tb"
# netlist calibration cases, offsets and steps in mV: rounding, both signs, the three
# decision-timing modes, and every stage beyond range
NETLIST_CASES = [
    {"off1": 2.3, "off2": -7.1, "off3": 0.2, "step1": 1.5, "step2": 3.0, "step3": 4.0, "mode": "window"},
    {"off1": 0.7, "off2": -0.8, "off3": 0.74, "step1": 1.5, "step2": 3.4, "step3": 4.2, "mode": "late"},
    {"off1": -40, "off2": 40, "off3": -100, "mode": "steady"},
]
FIGURES = ["setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"]


class FlowError(RuntimeError):
    pass


def route_violations(logs, reports):
    """The router's last 'Number of violations = N', checked against the DRC report."""
    log = logs / "5_2_route.log"
    if not log.exists():
        raise FlowError(f"no detailed-route log {log}")
    counts = re.findall(r"Number of violations = (\d+)", log.read_text(errors="replace"))
    if not counts:
        raise FlowError(f"{log} holds no violation count")
    report = reports / "5_route_drc.rpt"
    if not report.exists():
        raise FlowError(f"no route DRC report {report}")
    listed = len(re.findall(r"(?im)^\s*violation type", report.read_text(errors="replace")))
    return max(int(counts[-1]), listed)


def logic_power(report):
    """{corner: total power in W} from the flow's finishing report_power (default activities,
    the 100 ns clock of the SDC)."""
    if not report.exists():
        raise FlowError(f"no finishing report {report}")
    text = report.read_text(errors="replace")
    start = text.rfind("report_power")
    if start < 0:
        raise FlowError(f"{report}: no report_power section")
    found = {corner: float(total) for corner, total in re.findall(
        r"(?m)^Corner: (\w+)\s*\n(?:(?!Corner:).*\n)*?Total\s+\S+\s+\S+\s+\S+\s+(\S+)",
        text[start:])}
    if set(found) != {"slow", "fast"}:
        raise FlowError(f"{report}: power of the slow and fast corners not found")
    return found


def netlist_bench(netlist, folder, pdk_root):
    """Failed checks of the Icarus benches on the routed netlist; raises when they cannot run."""
    models = Path(pdk_root, "sky130A/libs.ref/sky130_fd_sc_hd/verilog")
    cells = [models / "primitives.v", models / "sky130_fd_sc_hd.v"]
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        raise FlowError("iverilog or vvp is not on PATH")
    errors = 0
    for top, runs in (("tb_cal", NETLIST_CASES), ("tb_reset", [{}])):
        image = folder / f"{top}_netlist.vvp"
        done = subprocess.run([iverilog, "-g2012", "-DFUNCTIONAL", "-DGATE_LEVEL", "-s", top, "-o",
                               str(image), str(TB / f"{top}.sv"), str(netlist), *map(str, cells)],
                              capture_output=True, text=True)
        if done.returncode != 0 or not image.exists():
            raise FlowError(f"iverilog failed on the netlist bench {top}:\n{done.stderr[-2000:]}")
        for args in runs:
            done = subprocess.run([vvp, "-n", str(image), *(f"+{k}={v}" for k, v in args.items())],
                                  capture_output=True, text=True)
            found = re.search(r"(?m)^errors = (\d+)$", done.stdout)
            if done.returncode != 0 or not found:
                raise FlowError(f"the netlist bench {top} {args} did not finish:\n{done.stdout[-2000:]}")
            errors += int(found[1])
    return errors


def main():
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not flow_home or not Path(flow_home, "Makefile").exists():
            raise FlowError("FLOW_HOME does not hold the flow's Makefile")
        if not pdk_root:
            raise FlowError("PDK_ROOT is not set")
        for tool in ("make", "openroad", "yosys"):
            if not shutil.which(tool):
                raise FlowError(f"{tool} is not on PATH")
        slow_lib, fast_lib = (Path(pdk_root, LIB.format(c)) for c in (SLOW, FAST))
        for lib in (slow_lib, fast_lib):
            if not lib.exists():
                raise FlowError(f"no Liberty file {lib}")
        for kind in ("logs", "objects", "reports", "results"):
            shutil.rmtree(WORK / kind / "sky130hd" / DESIGN, ignore_errors=True)
        WORK.mkdir(parents=True, exist_ok=True)
        env = dict(os.environ, TMPDIR="/tmp")
        cmd = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"FRITFOLD_ROOT={ROOT}", f"WORK_HOME={WORK}", "NUM_CORES=2", "TMPDIR=/tmp"]
        with open(WORK / "flow.log", "w") as log:
            done = subprocess.run(cmd, cwd=WORK, stdout=log, stderr=subprocess.STDOUT, env=env)
        if done.returncode != 0:
            raise FlowError(f"the flow failed ({done.returncode}); see {WORK / 'flow.log'}")
        results = WORK / "results" / "sky130hd" / DESIGN / "base"
        for name in ("6_final.odb", "6_final.spef", "6_final.gds", "6_final.v"):
            if not (results / name).exists():
                raise FlowError(f"the flow wrote no {results / name}")
        env.update(SLOW_LIB=str(slow_lib), FAST_LIB=str(fast_lib), RESULTS=str(results), SDC=str(SDC))
        done = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(SLACK_TCL)],
                              cwd=WORK, capture_output=True, text=True, env=env)
        text = done.stdout + done.stderr
        (WORK / "slack.log").write_text(text)
        if done.returncode != 0 or re.search(r"(?m)^\s*Error", text):
            raise FlowError(f"timing failed ({done.returncode}); see {WORK / 'slack.log'}")
        found = dict(re.findall(r"(?m)^(\w+_ns) = (-?[0-9.]+)$", text))
        missing = [name for name in FIGURES if name not in found]
        if missing:
            raise FlowError(f"timing printed no {missing}; see {WORK / 'slack.log'}")
        violations = route_violations(WORK / "logs" / "sky130hd" / DESIGN / "base",
                                      WORK / "reports" / "sky130hd" / DESIGN / "base")
        netlist_errors = netlist_bench(results / "6_final.v", WORK, pdk_root)
        power = logic_power(WORK / "reports" / "sky130hd" / DESIGN / "base" / "6_finish.rpt")
    except FlowError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {found[name]}")
    print(f"route_violations = {violations}")
    print(f"netlist_bench_errors = {netlist_errors}")
    for corner in ("slow", "fast"):
        print(f"logic_power_{corner}_uw = {power[corner] * 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
