import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts/logic_power.py"

spec = importlib.util.spec_from_file_location("logic_power", SCRIPT)
logic_power = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_power)


def test_port_net_power_is_c_v_squared_f():
    # 1 pF swung to 1.8 V at 32 MHz
    assert logic_power.port_net_power(1.0) == pytest.approx(103.68e-6, rel=1e-9)
    assert logic_power.port_net_power(0.5, volts=0.9, hertz=64e6) == pytest.approx(25.92e-6, rel=1e-9)


@pytest.mark.parametrize("report", [
    "Found 7 unannotated drivers.\n x/Y\nFound 2 partially unannotated drivers.\n",
    "Found 2 partially unannotated drivers.\nFound 7 unannotated drivers.\n x/Y\n",
])
def test_unannotated_drivers_add_both_counts(report):
    assert logic_power.unannotated_drivers(report) == 9


@pytest.mark.parametrize("report", [
    "",
    "Found 7 unannotated drivers.\n",
    "Found 7 unannotated drivers.\nFound 7 unannotated drivers.\n",
    "Found seven unannotated drivers.\nFound 0 partially unannotated drivers.\n",
])
def test_garbled_annotation_report_fails(report):
    with pytest.raises(SystemExit):
        logic_power.unannotated_drivers(report)


def run_script(tmp_path, flow):
    return subprocess.run([sys.executable, str(SCRIPT), "--flow", str(flow), "--build", str(tmp_path / "build")],
                          capture_output=True, text=True)


def test_missing_flow_results_fail(tmp_path):
    done = run_script(tmp_path, tmp_path / "no_flow")
    assert done.returncode != 0
    assert "6_final.odb is missing" in done.stderr


def test_empty_spef_fails(tmp_path):
    flow = tmp_path / "flow"
    flow.mkdir()
    (flow / "6_final.odb").write_text("not read before the check\n")
    (flow / "6_final.v").write_text("module cdc_ctrl(); endmodule\n")
    (flow / "6_final.spef").write_text("")
    done = run_script(tmp_path, flow)
    assert done.returncode != 0
    assert "6_final.spef is missing or empty" in done.stderr
