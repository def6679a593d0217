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
while its delays were tuned and then edited by hand. The integrator core cdc_intcore (OTA, R and S1
to S4) is drawn by layout/cdc_intcore.tcl in Magic from the kit's device generators, and every
converter bench that holds the core simulates its extracted netlist. The control logic is
synthesisable SystemVerilog, run inside ngspice by co-simulation.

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

## Results

Every figure below is from the schematic, at typical (tt, 1.8 V, 27 C) unless a corner is named, and
each names the `signoff sim` run that made it, on the design as committed here. CI runs every row at tt, ss_cold and ff_hot, and its
report (build/signoff/impcdc/spec/table.md) holds the figures of every corner. Rows not met yet, and
parts not built yet, are in signoff/pending.

The worst corner of each row in the whole CI run (`.ci/run` on a clean clone with an empty HOME, on
the design as committed here; it ended SIGNOFF OPEN, with both planted faults caught and only the rows
and parts of signoff/pending open; earlier whole runs gave the same figures, but for the preamp rows, whose bench now feeds the preamp from cdc_bias, see the design notes): error_after_trim 1 LSB at ss_cold, noise 0.255 LSB
at ff_hot, phase_margin 67.8 deg at ff_hot, conversion_time 22.29 us at ff_hot, reference_switch
713 Ohm at ss_cold, ota_headroom 172 mV at ss_cold, ota_gain 88.5 dB at ff_hot, ota_psrr 104.3 dB at
ss_cold, preamp_headroom 137 mV at ss_cold, preamp_gain 12.7 at ff_hot, plate_settling 0.025 uV at
ss_cold, and no ERR in any rail start or mismatch sample.

| Row | Limit | Figure | Run |
|---|---|---|---|
| transfer_typical | -2 to +2 LSB | -1 LSB: codes -129, 0, +128 at Kx = -0.5, 0, +0.5, Cg = 1 pF, after the trim on transistors (TRIM_GAIN 156, TRIM_OFFSET 27) | `signoff sim signoff/impcdc.toml transfer --corner tt` |
| error_after_trim | -2 to +2 LSB | 0 LSB: code 128 at Kx = +0.5, Cg = 0, after the trim at 27 C and 1.8 V (TRIM_GAIN 90, TRIM_OFFSET 26) | `signoff sim signoff/impcdc.toml trim --corner tt` |
| conversion_time | at most 25 us | 20.89 us at ss_cold, TRIM_GAIN 255, Kx = -0.5, Cg = 1 pF, from SOUT = 0 | `signoff sim signoff/impcdc.toml conversion --corner ss_cold` |
| supply_current | at most 220 uA | 164.8 uA: analog 117.9 uA, logic 46.8 uA from OpenSTA on the synthesised netlist with the conversion's activity | `signoff sim signoff/impcdc.toml current --corner tt` |
| noise | at most 0.4 LSB | 0.198 LSB rms, an estimate from .noise | `signoff sim signoff/impcdc.toml noise --corner tt` |
| phase_margin | at least 60 deg | 73.5 deg, the least of S2 open and closed, Kx = -0.5 and +0.5, Cg = 0 and 1 pF | `signoff sim signoff/impcdc.toml stability --corner tt` |
| startup | at most 5 us | 0 us: the bias settles before the 100 us supply ramp reaches 95% | `signoff sim signoff/impcdc.toml startup --corner tt` |
| logic_bench | 0 failures | 0 | `signoff sim signoff/impcdc.toml logic --corner tt` |
| autozero_mismatch_errors, autozero_directions (own) | ERR 0 in every sample; share up 0.25 to 0.75 | ERR 0 in 4 of 4 mismatch samples, code 48 in each; 2 of 4 coarse autozeros ramped up (read from the run's waveforms, before the bench printed the direction) | `signoff sim signoff/impcdc.toml demo --corner tt --samples 4` |
| plate_settling (own) | at most 25 uV | 0.006 uV | `signoff sim signoff/impcdc.toml trim --corner tt` |
| rail_start_high (own) | 0 | 0: ERR low in the first conversion from SOUT = VDDA | `signoff sim signoff/impcdc.toml trim --corner tt` |
| rail_start_low (own) | 0 | 0: ERR low in the first conversion from SOUT = 0 at ss_cold | `signoff sim signoff/impcdc.toml conversion --corner ss_cold` |
| reference_switch (own) | at most 1000 Ohm | 646 Ohm | `signoff sim signoff/impcdc.toml switches --corner tt` |
| ota_headroom (own) | at least 50 mV | 240 mV; 180 mV at -40 C and 1.62 V | `signoff sim signoff/impcdc.toml ota_headroom --corner tt` |
| ota_gain, ota_psrr (own) | at least 80 dB, 75 dB | 95.2 dB, 107.4 dB | `signoff sim signoff/impcdc.toml ota_headroom --corner tt` |
| preamp_headroom (own) | at least 50 mV | 202.5 mV; 156.8 mV at -40 C and 1.62 V, with the preamp on cdc_bias | `signoff sim signoff/impcdc.toml preamp_headroom --corner tt` |
| preamp_gain (own) | at least 10 | 15.49 | `signoff sim signoff/impcdc.toml preamp_headroom --corner tt` |
| error_after_trim_model, inl, residual_offset, offset_before_trim, model_agreement | see the specification | not run: the model and the mismatch bench are not written yet | pending |
| flow_slack, flow_violations | see the specification | not run: the flow script is not written yet | pending |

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
| `make crossings` | each block's shortest bench and a trimmed conversion at Kx = -0.5 and +0.5 at the four crossings of benches/crossings.toml, on the schematic | doc/crossings.txt |
| `make layout` | the core's layout, into build/layout | |
| `make layout-png` | the layout picture | doc/cdc_intcore_layout.png |

## Tools

The project needs ngspice with XSPICE co-simulation (d_cosim and Icarus's ivlng), Icarus Verilog,
Yosys with read_slang, OpenSTA, Magic, Netgen and KLayout, the SKY130 kit under $PDK_ROOT, Python 3
with the packages in requirements.txt, and the sign-off command `signoff`, which judges the benches
against the specification's table and the drawn core's DRC, LVS and extraction. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list
of open items in signoff/pending.

CI_TIME

## Files

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a file: leaf cells, the parents cdc_intcore, cdc_comp and cdc_afe, and cdc_logic, the bench-side co-simulation of the logic |
| layout/ | the Magic script that draws cdc_intcore |
| rtl/ | cdc_ctrl.sv and its co-simulation wrapper |
| benches/ | ngspice decks and the Python command benches; `signoff run` runs those that a row uses, and the design benches with no row (comparator, OTA and preamp noise, bend, ramp_lag, rint) run by hand with `signoff sim`; crossings.toml adds the crossing corners |
| impcdc/ | Python: the production trim, transistor conversions, the noise estimate |
| signoff/ | the converter's configuration (kind models), the drawn core's (kind analog), the locked limits, and the open items |
| tests/ | Python tests, Icarus testbenches, planted faults |
| scripts/ | synthesis, logic power, the crossings runner and the layout picture |
| doc/ | design review, design notes, recorded runs, the layout picture |
