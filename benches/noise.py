import math
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from impcdc import ngspice, noise, rawfile

CLOCK_PERIOD = 31.25e-9
C1 = C2 = 4.2e-12
T1 = 256 * CLOCK_PERIOD
T2 = 128 * CLOCK_PERIOD
SETTLE = 10 * CLOCK_PERIOD
BAND = "dec 50 10 1g"
LOW, HIGH = 100.0, 1e9

# the blocks' schematics, for those that signoff does not hand over
BLOCKS = ["spice/cdc_bias.spice", "spice/cdc_ota.spice", "spice/cdc_rint.spice", "spice/cdc_refsw.spice", "spice/cdc_tsw.spice",
          "spice/cdc_rstsw.spice", "spice/cdc_steersw.spice", "spice/cdc_intcore.spice", "spice/cdc_comp.spice"]

REFERENCES = """vdda vdda 0 {vdd}
vcms vcms 0 0.9
rcm vcms vcm 1k
cpcm vcm 0 2p
vrps vrps 0 1.15
rrp vrps vrefp 1k
vrns vrns 0 0.65
rrn vrns vrefn 1k
"""

RESISTOR = f"""* r alone, its current read by a noiseless ccvs
vtop rtop 0 dc 0.9 ac 1
xr rtop rbottom 0 cdc_rint
vground rbottom 0 0.9
hsense sense 0 vground 1
.control
set sqrnoise
noise v(sense) vtop {BAND} 1
setplot noise1
set filetype=ascii
write resistor.raw frequency onoise_spectrum
.endc
"""

FRONT = REFERENCES + f"""* integrator with s2 closed, s1 at vcm, r into the common plate
xbias vdda 0 iota ipre cdc_bias
xcore vdda 0 vcm vrefp vrefn svg scp sout iota 0 0 vdda 0 0 cdc_intcore
c1 scp sout {C1}
c2 svg scp {C2}
cpsvg svg 0 1p
cpsout sout 0 1p

* dc feedback for the operating point only: a choke, open from the band's 100 Hz up (600 GOhm there) and
* noiseless, which puts SOUT at VCM plus the OTA's offset whatever the plates' junction leakage at 85 C
ldc sout scp 1e9

* comparator with its latch in reset and its doubler stopped
vsense soutp sout dc 0 ac 1
xcomp vdda 0 soutp vcm ipre 0 0 cmp pulse cdc_comp
.control
set sqrnoise
noise v(xcomp.prep,xcomp.pren) vsense {BAND} 1
setplot noise1
set filetype=ascii
write front.raw all
.endc
"""


def integrate_resistor():
    ngspice.run("resistor", ngspice.deck("r current noise", RESISTOR, ["spice/cdc_rint.spice"]))
    spectrum = rawfile.read(ngspice.work_folder() / "resistor" / "resistor.raw")
    current = spectrum["onoise_spectrum"]
    if not current.max() > 0:
        raise ngspice.SimulationError("the poly resistor made no noise in .noise")
    share = C2 / (C1 + C2)
    windows = [(0.0, T1, share), (T1 + SETTLE, T1 + SETTLE + T2, 1.0)]
    return spectrum["frequency"], current, windows


def resistor_marks():
    """R's segments in the front run: the schematic's XR, or in an extracted core its res_high_po segments 0.35 um wide."""
    core = re.search(r"(?ims)^\.subckt\s+cdc_intcore\b.*?^\.ends", ngspice.environment_file("SIGNOFF_NETLIST").read_text())
    if not core or re.search(r"(?im)^x\S*\s.*\bcdc_rint\s*$", core[0]):
        return [".xcore.xr."]
    marks = []
    for line in core[0].splitlines():
        words = line.lower().split()
        if words[:1] and words[0].startswith("x") and (
                "sky130_fd_pr__res_high_po_0p35" in words or ("sky130_fd_pr__res_high_po" in words and "w=0.35" in words)):
            marks.append(f".xcore.{words[0]}.")
    if not marks:
        raise ngspice.SimulationError("the extracted cdc_intcore has no segment of R")
    return marks


def comparator_parts():
    """The latch's and the doubler's marks, or none where the comparator is extracted and flat."""
    comparator = re.search(r"(?ims)^\.subckt\s+cdc_comp\b.*?^\.ends", ngspice.environment_file("SIGNOFF_NETLIST").read_text())
    if comparator and not re.search(r"(?im)^x\S*\s.*\bcdc_latch\s*$", comparator[0]):
        return {}
    return {"latch": [".xcomp.xlat."], "doubler": [".xcomp.xdbl."]}


def main():
    frequency, current, windows = integrate_resistor()
    current_i2 = 0.25 / 2.5e6
    resistor_lsb = math.sqrt(noise.charge_variance(frequency, current, windows, LOW, HIGH)) / current_i2 / (CLOCK_PERIOD / 2)

    ngspice.run("front", ngspice.deck("integrator and preamp noise", FRONT, BLOCKS))
    spectra = rawfile.read(ngspice.work_folder() / "front" / "front.raw")
    # output noise is referred by the low-frequency gain, since the ramp at the comparator is slow
    gain = numpy.sqrt(spectra["onoise_spectrum"][0] / spectra["inoise_spectrum"][0])
    split = comparator_parts()
    groups = {"resistor": resistor_marks(), **split, "preamp": [".xcomp."]}
    names = {name for name in spectra if name.startswith("onoise") and name != "onoise_spectrum"}

    # a device's total, not its parts (m1.1overf, rbody_thermal)
    totals = [name for name in names if not {name.rsplit(".", 1)[0], name.rsplit("_", 1)[0]} & (names - {name})]
    whole = sum(spectra[name] for name in totals)
    if not numpy.allclose(whole, spectra["onoise_spectrum"], rtol=0.02):
        raise ngspice.SimulationError("the devices' noise does not add up to the output noise")
    parts = {name: numpy.zeros_like(whole) for name in (*groups, "integrator")}
    for name in totals:
        group = next((group for group, marks in groups.items() if any(mark in name for mark in marks)), "integrator")
        parts[group] += spectra[name] / gain ** 2
    slope = current_i2 * (C1 + C2) / (C1 * C2)
    separation = T1 + SETTLE + T2
    lsb_volts = slope * CLOCK_PERIOD / 2
    print(f"preamp_gain = {gain:.3f}")
    figures = {}
    if not split:
        print("latch and doubler: not split from the preamp, since the extracted cdc_comp is flat; preamp_lsb is the whole comparator")
    for name in ("integrator", "preamp", *split):
        variance = noise.twice_sampled_variance(spectra["frequency"], parts[name], separation, LOW, HIGH)
        figures[name] = math.sqrt(variance) / lsb_volts
        wider = noise.twice_sampled_variance(spectra["frequency"], parts[name], separation, LOW / 10, HIGH)
        print(f"{name}_lsb = {figures[name]:.4f}")
        print(f"{name}_lsb_from_10hz = {math.sqrt(wider) / lsb_volts:.4f}")
    print(f"resistor_lsb = {resistor_lsb:.4f}")
    print(f"lsb_uv = {lsb_volts * 1e6:.3f}")
    total = math.sqrt(resistor_lsb ** 2 + figures["integrator"] ** 2 + figures["preamp"] ** 2)
    print(f"noise_lsb = {total:.4f}")


main()
