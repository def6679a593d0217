import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIBRARY = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
RCX_RULES = FLOW_HOME / "platforms/sky130hd/rcx_patterns.rules"

# Liberty and RC scale of each corner: the slow one with max RC, the fast one with min RC,
# about 11% from the nominal extraction as in the kit's sign-off rules
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_n40C_1v60.lib", 1.11),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", 0.89),
}


def fail(message):
    sys.exit(f"flow bench: {message}")


def openroad(script, log, **variables):
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / script)],
                          env={**os.environ, **variables}, capture_output=True, text=True, timeout=600, cwd=ROOT)
    log.write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?m)^\[ERROR|^Error", done.stdout + done.stderr):
        fail(f"{script} failed (exit {done.returncode}), log in {log}:\n{(done.stdout + done.stderr)[-2000:]}")
    return done.stdout


def number(pattern, text, where):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        fail(f"no single line matching '{pattern}' in {where}")
    return found[0]


run = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if os.environ.get("SIGNOFF_DIR") else ROOT / "build/flow_bench"

# the flow, from synthesis to the final layout
started = time.monotonic()
try:
    flow = subprocess.run([str(ROOT / "scripts/cdc_ctrl_flow.sh"), str(run)], capture_output=True, text=True, timeout=3000)
except subprocess.TimeoutExpired:
    fail(f"the flow ran past 50 minutes, log in {run}/flow.log")
if flow.returncode:
    fail(f"the flow failed (exit {flow.returncode}):\n{flow.stdout[-1000:]}{flow.stderr[-3000:]}")
flow_minutes = (time.monotonic() - started) / 60

results = run / "results/sky130hd/cdc_ctrl/base"
reports = run / "reports/sky130hd/cdc_ctrl/base"
odb = results / "6_final.odb"
for needed in (odb, reports / "5_route_drc.rpt", run / "logs/sky130hd/cdc_ctrl/base/5_2_route.json"):
    if not needed.is_file():
        fail(f"{needed} is missing")

# slack, one corner at a time
checks = run / "checks"
checks.mkdir(exist_ok=True)
slacks = []
for corner, (liberty, scale) in CORNERS.items():
    text = openroad("benches/flow_sta.tcl", checks / f"{corner}.log", FLOW_ODB=str(odb), FLOW_LIB=str(LIBRARY / liberty),
                    FLOW_SDC=str(ROOT / "flow/cdc_ctrl/constraint.sdc"), FLOW_RCX_RULES=str(RCX_RULES),
                    FLOW_RC_SCALE=str(scale), FLOW_OUT=str(checks / corner))
    if number(r"^constraints clean: (\S+)$", text, f"the {corner} timing log") != "1":
        fail(f"check_setup found unconstrained or badly constrained paths at the {corner} corner, log in {checks / corner}.log")
    setup = float(number(r"^setup slack: (-?[\d.]+)$", text, f"the {corner} timing log"))
    hold = float(number(r"^hold slack: (-?[\d.]+)$", text, f"the {corner} timing log"))
    print(f"{corner} corner ({liberty}, RC x{scale}): setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")
    slacks += [setup, hold]

# routing DRC, from the router's last report and its metrics
drc_report = (reports / "5_route_drc.rpt").read_text()
drc = len(re.findall(r"(?m)^\s*violation type:", drc_report))
metrics = json.loads((run / "logs/sky130hd/cdc_ctrl/base/5_2_route.json").read_text())
if "detailedroute__route__drc_errors" not in metrics:
    fail("the route metrics hold no DRC count")
if metrics["detailedroute__route__drc_errors"] != drc:
    fail(f"the DRC report lists {drc} violations against {metrics['detailedroute__route__drc_errors']} in the route metrics")

# antennas, checked again on the final layout
text = openroad("benches/flow_antennas.tcl", checks / "antennas.log", FLOW_ODB=str(odb), FLOW_OUT=str(checks / "antennas.rpt"))
antennas = int(number(r"^antenna nets: (\d+)$", text, "the antenna log"))
if int(number(r"Found (\d+) net violations", text, "the antenna log")) != antennas:
    fail("the antenna check's count and its message disagree")

print(f"routing DRC {drc}, antenna nets {antennas}; the flow took {flow_minutes:.1f} minutes, in {run}")
print(f"slack_ns = {min(slacks):.3f}")
print(f"violations = {drc + antennas}")
