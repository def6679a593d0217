import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTS = ("tb_cdc_ctrl_reset", "tb_cdc_ctrl_phases", "tb_cdc_ctrl_cases")

# the self-checking benches on the RTL and on the synthesised netlist
build = subprocess.run(["make", "-s", "-C", str(ROOT), *(f"build/rtl/{test}.{view}.vvp" for test in TESTS for view in ("rtl", "gates"))],
                       capture_output=True, text=True)
if build.returncode:
    sys.exit(f"the logic benches did not build:\n{build.stdout}{build.stderr}")

failures = 0
for test in TESTS:
    for view in ("rtl", "gates"):
        done = subprocess.run(["vvp", "-n", str(ROOT / f"build/rtl/{test}.{view}.vvp")], capture_output=True, text=True, timeout=600)
        summary = re.findall(r"(?m)^failures = (\d+)$", done.stdout)
        passed = re.search(r"(?m)^PASS$", done.stdout) and done.returncode == 0
        if len(summary) != 1 or bool(passed) == (summary[0] != "0"):
            sys.exit(f"{test} on the {view} view ended without a clear verdict:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        print(f"{test}_{view}_failures = {summary[0]}")
        failures += int(summary[0])
print(f"failures = {failures}")
