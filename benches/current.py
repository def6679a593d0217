import os
import re
import signal
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from impcdc import converter, ngspice

ROOT = Path(__file__).resolve().parent.parent

# the routed logic, from the flow that make flow runs, built beside the conversion
folder = ngspice.work_folder()
flow_log = open(folder / "flow_run.log", "w")
flow = subprocess.Popen([str(ROOT / "scripts/cdc_ctrl_flow.sh"), str(folder / "flow")], stdout=flow_log, stderr=subprocess.STDOUT,
                        cwd=ROOT, start_new_session=True)
try:
    setup = converter.Setup(converter.Sensor(0.0), trim_gain=64)
    ((conversion,), time, waves) = converter.simulate([setup], "current", waves_too=True)[0]
    analog = -converter.average(time, waves["i_vdda"], conversion.start, conversion.done)
    cells = -converter.average(time, waves["i_vddd"], conversion.start, conversion.done)
    print(f"idda_ua = {analog * 1e6:.3f}")
    print(f"iddd_cells_ua = {cells * 1e6:.3f}")
    status = flow.wait(timeout=3000)
except subprocess.TimeoutExpired:
    sys.exit(f"the flow ran past 50 minutes; see {folder / 'flow_run.log'}")
finally:
    if flow.poll() is None:
        os.killpg(flow.pid, signal.SIGTERM)
        flow.wait()
if status:
    sys.exit(f"the flow failed (exit {status}); see {folder / 'flow_run.log'}")

# logic from OpenROAD on the routed layout and its SPEF, with this very conversion's inputs replayed
stimulus = folder / "current0" / "cdc_ctrl_stimulus.txt"
done = subprocess.run([sys.executable, str(ROOT / "scripts/logic_power.py"), "--flow", str(folder / "flow/results/sky130hd/cdc_ctrl/base"),
                       "--stimulus", str(stimulus), "--build", str(folder / "logic")],
                      capture_output=True, text=True, cwd=ROOT)
(folder / "logic_power.log").write_text(done.stdout + done.stderr)
found = re.findall(r"(?m)^idd_logic_ua = (\S+)$", done.stdout)
if done.returncode or len(found) != 1:
    sys.exit(f"the logic power run failed; see {folder / 'logic_power.log'}")
print("".join(line for line in done.stdout.splitlines(keepends=True)
              if not re.match(r"(code|conversion_us|annotated_pins|unannotated_pins) = ", line)), end="")
logic = float(found[0]) * 1e-6
print(f"idd_ua = {(analog + cells + logic) * 1e6:.3f}")
