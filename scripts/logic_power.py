#!/usr/bin/env python3
"""Logic power of cdc_ctrl over one conversion, from the flow's routed layout and SPEF and a gate-level VCD."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = CELLS / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
FLOW_RESULTS = ROOT / "build/flow/results/sky130hd/cdc_ctrl/base"
VOLTS = 1.8
CLOCK_HZ = 32e6

# The routed database is read rather than 6_final.v, which leaves out the antenna diodes that the
# SPEF connects; their pins are therefore the only ones that the VCD cannot annotate. OpenSTA gives
# no switching power to a net driven by a port, so the CLK port's own net is added as C*V^2*f from
# its extracted capacitance. Outputs left open (unused half-adder sums, the clock tree's dummy
# loads, a tie cell's spare pin) have no wire and no SPEF entry, so they are counted and held
# against the unannotated drivers.
POWER = """\
read_db {odb}
read_liberty {lib}
read_spef {spef}
report_parasitic_annotation -report_unannotated
set open_outputs 0
foreach pin [get_pins -hierarchical *] {{
  if {{[get_property $pin direction] ne "output"}} continue
  set net [$pin net]
  if {{$net eq "NULL" || [llength [get_pins -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] < 2}} {{
    incr open_outputs
  }}
}}
puts "open_outputs = $open_outputs"
puts "diode_pins = [llength [get_pins -quiet -of_objects [get_cells -quiet -filter "ref_name == sky130_fd_sc_hd__diode_2" *]]]"
create_clock -name clk -period {period_ns} [get_ports CLK]
set_propagated_clock [all_clocks]
read_vcd -scope tb_cdc_ctrl_activity/dut {vcd}
report_activity_annotation
report_power
sta::redirect_string_begin
report_net -digits 6 CLK
set clock_net [sta::redirect_string_end]
regexp {{Total capacitance: [0-9.]+-([0-9.]+)}} $clock_net match clock_pf
array set keys {{}}
set total [lindex [sta::design_power [sta::parse_scene keys]] 3]
puts "netlist_power_w = $total"
puts "clock_net_pf = $clock_pf"
"""


def run(command, log, **options):
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, **options)
    if done.returncode:
        sys.exit(f"FAIL: {command[0]} exited with {done.returncode}, see {log}")
    return Path(log).read_text()


def figure(name, text):
    found = re.findall(rf"(?m)^{name} = (\S+)$", text)
    if len(found) != 1:
        sys.exit(f"FAIL: no single '{name}' in the log")
    return float(found[0])


def port_net_power(capacitance_pf, volts=VOLTS, hertz=CLOCK_HZ):
    """Power of a net that a port charges and discharges once a cycle."""
    return capacitance_pf * 1e-12 * volts ** 2 * hertz


def unannotated_drivers(report):
    """Drivers with no parasitics, from report_parasitic_annotation."""
    found = re.findall(r"(?m)^Found (\d+) (partially )?unannotated drivers\.$", report)
    if len(found) != 2 or {bool(partly) for _, partly in found} != {False, True}:
        sys.exit("FAIL: OpenSTA reported no parasitic annotation")
    return sum(int(count) for count, _ in found)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--flow", default=str(FLOW_RESULTS), help="the flow's results folder, with 6_final.odb, .v and .spef")
    parser.add_argument("--stimulus", help="input changes written by the co-simulation (+stimulus=FILE)")
    parser.add_argument("--kx", type=float, default=0.0, help="sensor state of the behavioural front end")
    parser.add_argument("--cg-pf", type=float, default=0.0)
    parser.add_argument("--trim-gain", type=int, default=64)
    parser.add_argument("--trim-offset", type=int, default=0)
    parser.add_argument("--build", default=str(ROOT / "build/logic_power"))
    arguments = parser.parse_args()

    results = Path(arguments.flow).resolve()
    odb, netlist, spef = results / "6_final.odb", results / "6_final.v", results / "6_final.spef"
    for needed in (odb, netlist, spef):
        if not needed.is_file() or needed.stat().st_size == 0:
            sys.exit(f"FAIL: {needed} is missing or empty: run the flow first (make flow)")
    build = Path(arguments.build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    vcd = build / "cdc_ctrl_activity.vcd"

    # gate-level activity
    models = CELLS / "verilog"
    image = build / "cdc_ctrl_activity.vvp"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-o", str(image),
         str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v"), str(netlist),
         str(ROOT / "tests/rtl/cdc_frontend_model.sv"), str(ROOT / "tests/rtl/tb_cdc_ctrl_activity.sv")],
        build / "cdc_ctrl_activity_build.log")
    plusargs = [f"+vcd={vcd}"]
    if arguments.stimulus:
        plusargs.append(f"+stimulus={Path(arguments.stimulus).resolve()}")
    else:
        plusargs += [f"+kx={arguments.kx}", f"+cg_pf={arguments.cg_pf}",
                     f"+trim_gain={arguments.trim_gain}", f"+trim_offset={arguments.trim_offset}"]
    replay = run(["vvp", "-n", str(image), *plusargs], build / "cdc_ctrl_activity.log")
    if "FAIL" in replay:
        sys.exit(f"FAIL: the gate-level run failed, see {build / 'cdc_ctrl_activity.log'}")

    # power
    tcl = build / "logic_power.tcl"
    tcl.write_text(POWER.format(odb=odb, lib=LIBERTY, spef=spef, vcd=vcd, period_ns=1e9 / CLOCK_HZ))
    report = run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], build / "logic_power.log")
    if re.search(r"(?m)^\[?(Error|ERROR|Warning|WARNING)", report):
        sys.exit(f"FAIL: OpenROAD did not read the layout, SPEF and VCD cleanly, see {build / 'logic_power.log'}")
    missing = unannotated_drivers(report) - int(figure("open_outputs", report))
    if missing:
        sys.exit(f"FAIL: {missing} driven nets have no parasitics in {spef}")
    annotated = re.search(r"(?m)^vcd\s+(\d+)", report)
    unannotated = re.search(r"(?m)^unannotated\s+(\d+)", report)
    if not annotated or not unannotated:
        sys.exit("FAIL: OpenSTA reported no activity annotation")
    if int(unannotated[1]) != int(figure("diode_pins", report)):
        sys.exit(f"FAIL: {unannotated[1]} pins have no activity, against {figure('diode_pins', report):g} antenna diode pins")
    netlist_w = figure("netlist_power_w", report)
    clock_w = port_net_power(figure("clock_net_pf", report))
    total_w = netlist_w + clock_w

    table = re.search(r"(?ms)^Group.*?^Total.*?\n.*?\n", report)
    print(table[0] if table else report, end="")
    print(f"conversion_us = {figure('conversion_us', replay)}")
    print(f"code = {figure('code', replay):g}")
    print(f"annotated_pins = {annotated[1]}")
    print(f"unannotated_pins = {unannotated[1]}")
    print(f"netlist_power_uw = {netlist_w * 1e6:.2f}")
    print(f"clock_net_power_uw = {clock_w * 1e6:.2f}")
    print(f"logic_power_uw = {total_w * 1e6:.2f}")
    print(f"idd_logic_ua = {total_w / VOLTS * 1e6:.2f}")


if __name__ == "__main__":
    main()
