# IMPCDC

IMPCDC is a trimmed dual-slope capacitance-to-digital converter, a hard macro on SKY130 for a MEMS
accelerometer or pressure sensor. It turns the sensor's differential capacitance, C1 = C0(1+Kx) and
C2 = C0(1-Kx) with C0 = 4 pF, into a 9-bit code of 256·Kx over ±0.5 at 16 kS/s, from 1.62 to 1.98 V
and -40 to 85 C. The sensor itself is the integrator's feedback. During T1 (256 clocks of 32 MHz) a
reference drives current through R into C1 while S2 shorts C2. Both capacitors in series then
discharge from the opposite reference while T2 is counted at 64 MHz, so N2 = 256(1-Kx) and
CODE = 256 - N2 = 256·Kx. A production trim sets the count preset and the T1 length.

Every analog block is a SPICE schematic on the kit's devices, written by hand except for two:
cdc_rint is typed out by scripts/rint_netlist.py, and cdc_clkdbl was typed out by a scratch script
while its delays were tuned and then edited by hand. Three blocks are drawn in Magic from the kit's
device generators, each by a short hand-placed script of its own: the integrator core cdc_intcore
(OTA, R and S1 to S4, layout/cdc_intcore.tcl), the comparator cdc_comp (input filters, preamp, latch
and clock doubler, layout/cdc_comp.tcl) and the bias cdc_bias (layout/cdc_bias.tcl). Every bench
that holds one of them simulates its extracted netlist, and only the kit-cell interface of cdc_afe
stays a schematic. The control logic is synthesisable SystemVerilog, run inside ngspice by
co-simulation.

## Block diagram

```
 VREFP VREFN VCM
   |     |    |       R, cdc_rint
 [ S1  cdc_refsw ]--/\/\/\/\--[ S4 cdc_steersw ]--+-- to SCP while S2 is closed
                                                  +-- to SVG during T2

 pins:   SVG ----| C2 |---- SCP ----| C1 |---- SOUT        sensor, off chip
         SVG ---[ S2 cdc_tsw, T-switch ]--- SCP
                                  SCP ---[ S3 cdc_rstsw ]--- SOUT
         SVG --(-)
                   cdc_ota ----------------------------------- SOUT
         VCM --(+)

 SOUT, VCM --> cdc_preamp --> cdc_latch --> CMP --> cdc_ctrl --> CODE, DONE, ERR
 CLK --> cdc_clkdbl --> 64 MHz pulse            (SystemVerilog)  switch controls
 cdc_bias --> OTA and preamp currents
```

cdc_intcore holds the OTA, R and S1 to S4. cdc_comp holds the preamp, latch and clock doubler, and
cdc_afe holds the bias, core, comparator and the kit-cell interface. The plan and its review are in
doc/design_review.rst, and design failures met so far in doc/design_notes.rst.

## Model

impcdc/model.py follows a conversion phase by phase: the fine autozero's staircase seen through
R's delay, the integrator's lag and the comparator's lag against its threshold on a slow ramp; T1's
charge into C1; the charge that S2's opening and S4's steer leave on the summing node and on SCP;
T2's ramp into C1 and C2 in series with Cg and the plate's own capacitance at their middle, behind
R's delay and the integrator's lag 1/(F ωu); and the count of the first evaluation that reads high
against the same threshold, with the logic's decoding, saturation and ERR rules (impcdc/logic.py).
The currents of T1 and T2 are the core's static currents from each reference, less the summing
node's error from the OTA's finite gain and its unity-gain frequency at each ramp's feedback
capacitance, so the reference asymmetry β holds the OTA's offset, S1, R, S4 and the pins.

Every parameter comes from block simulations at the condition being modelled (impcdc/blocks.py),
each of the whole extracted core or front end, never of a child of the core: the core as a follower;
its loop gain at two feedback capacitances and the plate's own capacitance, which give ωu and SVG's
capacitance; the OTA's DC gain inside the core; S1 stepped inside the core with its plates held,
for R's delay and T1's charge; the plates' leakage; the steps of SOUT and SCP as S2 opens and S4
steers; the comparator's offset, lag and pulse timing; and a run of the front end through the fine
autozero, which gives the comparator's threshold on the staircase and the charge of one pulse. The
decks that read a switch's charge run at 0.2 ns steps and a reltol of 1e-4 and the autozero deck at
0.1 ns steps, because ngspice's defaults gave charges up to twice too large and latch decisions at
random (design notes). The comparator's and integrator's noise come from the noise bench, drawn
from a fixed seed.

The model bench (`benches/model.py`) simulates the blocks at 27 C and 1.8 V and at the four corners
of -40 to 85 C and 1.62 to 1.98 V in the corner's process, runs the production trim of
impcdc/trim.py on the model's noisy, quantized codes at 27 C and 1.8 V for Cg = 0 and 1 pF, and
prints the mean error at Kx = -0.5, 0 and +0.5 at each condition and the INL from Kx = -0.5 to +0.5
in steps of 1/64. The mismatch bench (`benches/mismatch.py`) does the same in each of 20 mismatch
samples at tt, with the offset at Kx = 0 before and right after the trim. To keep its CPU time, its
switching decks run at 27 C and 1.8 V alone and serve the other conditions, and it runs no autozero
deck, whose start could not be set from the comparator deck's threshold when each deck of a sample
is another die: there the comparator's threshold on the staircase is its static one. The agreement bench
(`benches/agreement.py`) holds the model against one transistor conversion at Kx = +0.25. The
transfer bench also prints the model's fractional codes beside its three transistor conversions.

## Results

The figures below come from one whole CI run (`.ci/run` on a clean clone of commit 1a7745c with an
empty HOME, 6122 s on 8 cores), whose report is build/signoff/impcdc/spec/table.md. Every
configuration ended SIGNOFF PASS, signoff/pending held no row, and all four planted faults were
caught. The list now holds one part not built yet: the joined front end cdc_afe, whose locked row
afe_phase_margin has no configuration until it is drawn. Each figure is the worst over the corners
where its row runs. Every bench that holds the integrator core, the comparator or the bias simulates
their extracted netlists; the benches of the OTA alone, S1 and the offset drift stand on schematics.
signoff's table reads "met on the schematic" for most converter rows because their benches also list
cells with no layout of their own: the kit's interface cells, and the core's schematic children
where a bench's noise decks simulate them. Model rows come from the model on block simulations of
that run.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| error_after_trim | -2 to +2 LSB | 1 LSB (code 129 at Kx = +0.5 after the trim at 27 C and 1.8 V, TRIM_GAIN 94, TRIM_OFFSET 21) | ff_hot |
| transfer_typical | -2 to +2 LSB | 1 LSB (codes -128, 1, 128 at Kx = -0.5, 0, +0.5, Cg = 1 pF, TRIM_GAIN 160, TRIM_OFFSET 24) | tt |
| transfer_bend (own) | -0.5 to +0.5 LSB | -0.421 LSB (fractional codes to the comparator's trip -121.22, 6.97, 134.75; -0.838 LSB counted to VCM) | tt |
| error_after_trim_model | -2 to +2 LSB | 1.000 LSB (model, -0.906 to +1.000 over five supply and temperature conditions, Cg = 0 and 1 pF) | ss_cold |
| residual_offset | -0.75 to +0.75 LSB in 20 seeds | 0.391 LSB (model) | tt, sample 8 |
| offset_before_trim (stretch) | reported | -12.16 to +20.77 LSB (model, TRIM_GAIN 64, TRIM_OFFSET 0) | tt |
| inl (stretch) | at most 0.5 LSB | 0.202 LSB (model) | ff_hot |
| mismatch_error_extremes (own) | -2 to +2 LSB in 20 seeds | 1.156 LSB (model, -0.906 to +1.156) | tt, sample 3 |
| model_agreement | -1 to +1 LSB | +0.026 LSB (model 59.912, transistors 59.886) | tt |
| model_agreement_states (own) | -1 to +1 LSB | -0.845, -0.489, -0.171 LSB at Kx = -0.5, 0, +0.5 | tt |
| noise | at most 0.4 LSB | 0.233 LSB rms, an estimate from .noise | ff_hot |
| phase_margin | at least 60 deg | 72.0 deg | ss_cold |
| core_phase_margin (drawn core alone) | at least 60 deg | 72.0 deg | ss_cold |
| comparator_noise (drawn comparator alone) | at most 0.4 LSB | 0.172 LSB rms | ff_hot |
| startup, bias_startup (drawn bias alone) | at most 5 us | 0 us after the 100 us ramp reaches 95% | all |
| conversion_time | at most 25 us | 20.70 us (20.61 us at tt) | ff_hot |
| supply_current | at most 220 uA | 196.67 uA: 156.42 uA analog, 0.22 uA in the interface cells, 40.03 uA of logic counted as its routed layout with the clock tree and wiring (OpenROAD on the flow's SPEF with the conversion's activity) | tt |
| logic_bench | 0 failures | 0 | |
| flow_slack | at least 0 ns | 0.107 ns, removal of the internal reset | fast corner |
| flow_violations | at most 0 | 0 routing DRC and antenna violations | |
| reference_switch (own) | at most 1000 Ohm | 712.5 Ohm (schematic) | ss_cold |
| ota_headroom (own) | at least 50 mV | 149.9 mV; 155.4 mV at tt, -40 C, 1.62 V (OTA schematic) | ss_cold |
| ota_gain, ota_psrr (own) | at least 80 dB, 75 dB | 90.5 dB, 107.0 dB (OTA schematic) | ff_hot |
| preamp_headroom (own) | at least 50 mV | 137.6 mV; 156.3 mV at tt, -40 C, 1.62 V | ss_cold |
| preamp_gain (own) | at least 10 | 12.9 | ff_hot |
| plate_settling (own) | at most 25 uV | 0.337 uV | ss_cold |
| autozero_mismatch_errors, autozero_directions (own) | ERR 0 in every sample; share up 0.25 to 0.75 | ERR 0 in 4 of 4 samples; 2 of 4 ramped up | tt |
| ota_offset_drift (own) | at most 60 uV in each of 20 seeds | 25.1 uV (schematic) | tt, sample 5 |
| autozero_reach (own) | at most 64 clocks in each of 20 seeds | 15.3 clocks | tt, sample 12 |
| rail_start_high, rail_start_low (own) | ERR 0 | 0 | |

The drawn core measures 29,152 um2 with 1,718 fF of extracted wiring and passes DRC in KLayout and
Magic and LVS with 97 devices and 14 ports (`signoff run signoff/cdc_intcore.toml`). The drawn
comparator measures 25,404 um2 with 825 fF of wiring, 84 devices and 9 ports (`signoff run
signoff/cdc_comp.toml`), and the drawn bias 2,118 um2 with 192 fF, 10 devices and 4 ports (`signoff
run signoff/cdc_bias.toml`), both clean in the same checks. Their pictures are
doc/cdc_intcore_layout.png, doc/cdc_comp_layout.png and doc/cdc_bias_layout.png.

The control logic is placed and routed by the kit's OpenROAD flow (`make flow`, configuration and
SDC in flow/cdc_ctrl), which repairs timing at a slow corner (ss, -40 C, 1.60 V) and a fast one (ff,
-40 C, 1.95 V) together. The flow bench then times the routed layout at each corner alone, with a 5%
derate and the extracted RC raised by 11% at the slow corner and lowered by 11% at the fast one, and
counts the router's DRC violations and the antenna violations. The clock tree is built of clkbuf_2
and clkbuf_4, and the result, code and switch-control registers are clocked through three of the
kit's clock gates (sky130_fd_sc_hd__dlclkp_1), which pass only the edges on which those registers
can change. In the CI run above the flow bench's flow took 8.4 minutes on two cores beside the other
checks and gave 449 cells in 3,739 um2 on a die of 7,948 um2. The worst setup slack was 0.281 ns at
the slow corner, on the path from TRIM_GAIN to the falling-edge end of T1, and the worst hold slack
0.107 ns at the fast corner, the removal of the internal reset at CODE. No routing or antenna
violation was left. The current bench routes the logic by the same flow and reads its power from the
routed layout.

## Use

One conversion at typical, Kx = +0.25, with the default trim codes, printing its code:

    make convert

The whole test, as CI runs it (packages, logic build, layout, Python tests, `signoff run` on every
configuration in signoff/, and the list of open items):

    .ci/run

`make test` runs the same tests without installing anything. The longer runs are make targets whose
results are recorded in doc/:

| Target | Runs | Record |
|---|---|---|
| `make trim` | the production trim on transistors at typical | doc/trim_typical.txt |
| `make crossings` | each block's shortest bench and a trimmed conversion at Kx = -0.5 and +0.5 at the four crossings of benches/crossings.toml, on the drawn blocks | doc/crossings.txt |
| `make layout` | the three blocks' layouts, into build/layout | |
| `make flow` | the OpenROAD flow of the control logic, into build/flow | |
| `make layout-png` | the layout pictures | doc/cdc_intcore_layout.png, doc/cdc_comp_layout.png, doc/cdc_bias_layout.png |
| `make model` | the model bench at typical | |

## Tools

The project needs ngspice with XSPICE co-simulation (d_cosim and Icarus's ivlng), Icarus Verilog, Yosys
with read_slang, OpenSTA, OpenROAD and its flow scripts (ORFS, under $FLOW_HOME), Magic, Netgen and
KLayout, the SKY130 kit under $PDK_ROOT, Python 3 with the packages in requirements.txt, and the
sign-off command `signoff`, which judges the benches against the specification's table and the drawn
blocks' DRC, LVS and extraction. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the list of open items in signoff/pending.

The CI run of the Results section took 6122 s of wall time on 8 cores and 639.9 CPU-minutes of user
time (7.7 of system time), as `.ci/run` prints at its end. On that machine one conversion at tt took
8 min 24 s to 8 min 31 s of user time, for this commit and for cb7985a alike (below), about three
times as long as on the machine of the earlier runs, where CI took 2035 s and 215.7 CPU-minutes on
c32b4fb. signoff runs as many checks side by side as the machine has cores (`SIGNOFF_JOBS` in the
Makefile), every ngspice run keeps to one thread, and only the production trim's readings, the model
bench's block runs and a trimmed bench's points start a second ngspice run of their own, and only
while the machine has fewer ngspice runs than cores. Most of the time goes into 47 transistor
conversions (the trim bench's 27, the transfer bench's 11, and the conversion, demo, current and
agreement benches), and the flow runs twice, in the flow bench and in the current bench. The aim of
30 minutes on 8 cores is not met, nor is 180 CPU-minutes: the CPU time alone filled the 8 cores for
about 28 minutes on the earlier machine and 80 on this one, and the trim and transfer benches each
convert eight readings before their checks (design notes, section Simulation time of a conversion
and CI's CPU time).

One conversion at tt (Kx = +0.25, 13.4 us, on the extracted core, comparator and bias) took 153 and
169 s of CPU time in two runs of `signoff sim signoff/impcdc.toml demo --corner tt --samples 0`
alone on the machine, before the comparator's port pads of c32b4fb (code 52). `make convert` on a
clean clone of c32b4fb with an empty HOME printed code 53 after 2 min 57 s, with 175 s of user time,
the layout and logic builds included. On the machine of the Results section, the same demo run took
8 min 31 s of user time on cb7985a and 8 min 24 s on 1a7745c, run side by side, with code 53 and
fractional code 59.886 on both. A single ngspice run has no time limit of its own, and each
converting bench allows 150 to 180 minutes.

## Files

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a file: leaf cells, the parents cdc_intcore, cdc_comp and cdc_afe, and cdc_logic, the bench-side co-simulation of the logic |
| layout/ | the Magic scripts that draw cdc_intcore, cdc_comp and cdc_bias, and the procedures they share (devices.tcl) |
| rtl/ | cdc_ctrl.sv and its co-simulation wrapper |
| flow/ | the OpenROAD flow's configuration, SDC and post-CTS step for cdc_ctrl |
| benches/ | ngspice decks and the Python command benches; `signoff run` runs those that a row uses, and the design benches with no row (comparator, OTA and preamp noise, bend, ramp_lag, rint) run by hand with `signoff sim`; crossings.toml adds the crossing corners |
| impcdc/ | Python: the converter model (model.py) and the block runs that give its parameters (blocks.py), the logic's counting rules, the production trim, transistor conversions, the noise estimate |
| signoff/ | the converter's configuration (kind models), one of kind analog for each drawn block, the locked limits, and the open items |
| tests/ | Python tests, Icarus testbenches, the logic cases that both run (cases/), planted faults |
| scripts/ | synthesis, logic power, the crossings runner and the layout picture |
| doc/ | design review, design notes, recorded runs, the layout picture |
