Design review
=============

The plan's first review worked by hand calculation from the kit's model cards, before any circuit existed, and a
second set of cases was raised later by reading the plan and the specification. Each finding below was
worked against the plan's equations, and the plan was changed where it held. No limit of the
specification was eased. The last column names the bench, test or run that covers the case, and says
where that run is still missing.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A PMOS preamp input pair at 0.9 V leaves its tail in triode at ss_cold, so gain and delay
       collapse between the trim condition and the corner.
     - high
     - Matched nfet_01v8_lvt source followers shift both inputs down before the pfet_01v8_lvt pair,
       and the latch input pair suits the preamp output common mode.
     - ``benches/preamp_headroom.sp`` (vds - vdsat per device, gain) at tt, ss_cold, ff_hot and
       tt at -40 C and 1.62 V; error_after_trim at ss_cold.
   * - 2
     - S2 carried the integrator current, so its on-resistance froze a Kx-dependent voltage on C2,
       and with the SVG pad it put a pole into the loop.
     - high
     - S4 steers R into the common plate while S2 is closed, so S2 only senses. S2 is a T-switch of
       lvt devices whose PMOS wells tie to the outer nodes.
     - ``plate_uv`` (V(SCP) - V(SVG) at the end of T1, limit 25 uV) in the trim bench at every
       corner; phase_margin with S2 closed in the stability bench.
   * - 3
     - The first autozero from a railed output, or after a large step of Kx, took 27 to 58 us.
     - high
     - S3 shorts C1 in reset and idle and after every conversion, so each conversion starts with
       SOUT at VCM plus the offset.
     - The conversion bench's longest conversion starts from SOUT = 0 and the trim bench's check
       conversion from SOUT = VDDA, each after a 5 us power-on reset, at every corner, with
       ``rail_errors`` held to 0. The trim readings start from the plain operating point.
   * - 4
     - The error budget left out the integer offset step, the quantised end of the autozero, the
       OTA bandwidth drift and PSRR, and came to 2.1 to 2.5 LSB.
     - high
     - Fine autozero by 64 MHz pulses of VREFN, a joint search of both trim codes, and explicit
       targets for offset drift, gain, PSRR, delay and bandwidth drift.
     - error_after_trim at every corner (transistors). error_after_trim_model waits for the model
       and is listed in the pending list.
   * - 5
     - The OTA offset does not cancel, finite gain moves SVG with the output level, and supply
       rejection adds an error over the supply range.
     - medium
     - Targets of 60 uV offset drift, A0 of 80 dB from 0.25 to 1.0 V and PSRR of 75 dB, with a
       constant-gm bias.
     - ``benches/ota_headroom.sp`` (A0 over the output range, PSRR, offset) at each corner. Feeding
       these into the model waits for the model.
   * - 6
     - A one-pass trim that takes N2 proportional to N1 leaves the latency as an offset.
     - high
     - The trim reads each state at three T1 lengths and fits slope and latency apart, then
       searches TRIM_GAIN and TRIM_OFFSET together.
     - ``tests/test_trim.py`` (10 counts of latency at Cg = 1 pF, residual offset within
       0.55 LSB).
   * - 7
     - Noiseless transistor codes repeat exactly, so repeated readings give no sub-count resolution.
     - medium
     - T1 lengths a half clock apart move the quantisation phase between readings.
     - ``tests/test_trim.py`` (quantised codes without noise); transfer_typical.
   * - 8
     - R's distributed capacitance delays its current by about 40 ns, which a model without it
       misses by several LSB.
     - high
     - R is 0.35 um wide and netlisted in 20 equal segments, and the model will take the delay
       from a core bench.
     - The delay is 38 ns at tt, 50 ns at ss_cold and 27 ns at ff_hot in a step run of cdc_rint
       alone. The model's use of it waits for the model.
   * - 9
     - A noise figure integrated from .noise depends on the lower frequency bound, the core's
       operating point with S2 open is railed, and OTA and preamp noise are sampled twice.
     - high
     - R's current noise is weighted by the T1 and T2 windows, and OTA and preamp noise are taken
       at an S2-closed operating point and weighted by the difference of the two crossings.
     - ``tests/test_noise.py`` (a lone 2.5 MOhm resistor over 8 us gives 0.163 fC; a tenfold
       lower bound moves the figure under 2%); the noise bench prints its figure from 10 Hz
       beside the one from 100 Hz.
   * - 10
     - N2 of 14 or less gave CODE of 256 or more, read as a large negative code with ERR low, and a
       9-bit N2 overflowed at the longest T1.
     - medium
     - N2 in 10 bits, CODE in 11 bits and then saturated, ERR on N2 below 16, saturation and
       time-outs.
     - ``tests/rtl/tb_cdc_ctrl_phases.sv`` (saturation edges, time-outs, each followed by a clean
       conversion) in the logic bench, on the RTL and the synthesised netlist.
   * - 11
     - S1's VREFP gate loses its NMOS at 1.62 V, so the two reference paths differ and drift.
     - medium
     - lvt transmission gates sized near 1 kOhm at ss_cold on both references.
     - On-resistance of cdc_refsw at 1.15 V and 0.65 V at each corner (see the design notes);
       error_after_trim at ss_cold.
   * - 12
     - A regular pfet_01v8 mirror in the OTA leaves the input pair 0.09 V at ss_cold.
     - high
     - pfet_01v8_lvt mirror, and the headroom rule for every signal-path device.
     - ``benches/ota_headroom.sp`` at ss_cold and at tt, -40 C, 1.62 V.
   * - 13
     - Averaged trim codes at a fixed 2000-clock frame made the trim bench take hours.
     - high
     - START-driven conversions, the 64 MHz pulse gated to the autozero and T2, and at most ten
       transistor conversions for each bench and corner.
     - CI logs its wall time. The README gives the time of one conversion at ss_cold.
   * - 14
     - With the longest trim at R's low extreme the output swing reaches 0.59 V below VCM.
     - medium
     - The OTA output stays linear from 0.25 V to 1.0 V at every corner.
     - ``benches/ota_headroom.sp`` (A0 at 0.25 V). The conversion at R's low corner and -40 C is
       part of the crossing runs, which are listed as not run yet.
   * - 15
     - When the reset level lies below the threshold, the coarse autozero ramps up, and R's delay
       and the detection latency carry the output up to 7 counts past the threshold. A short
       back-off can leave it above, and the fine phase then never ends.
     - high
     - The back-off is 12 clocks of VREFP (24 counts), R then settles for 8 clocks at VCM, and a
       conversion whose comparator still reads high after that ends with ERR. The first back-off of
       6 clocks failed on transistors in exactly this branch (see the design notes).
     - Both coarse directions in ``tests/rtl/tb_cdc_ctrl_phases.sv``. On transistors, the demo
       conversion under 4 mismatch samples at tt: rows autozero_mismatch_errors (ERR in every
       sample) and autozero_directions (the share of samples whose coarse autozero ramps up, held
       between 0.25 and 0.75). In a ``signoff sim`` run of those samples, two ramped up and two
       down, and all four ended with ERR low and code 48.
   * - 16
     - A die with a large OTA offset drifts with temperature in proportion to its offset, which a
       mismatch run at typical alone never sees.
     - medium
     - The mismatch bench will run each seed's OTA at the supply and temperature extremes and hold
       the model's error at Kx = -0.5 to 2 LSB.
     - Not built yet, listed with the mismatch bench. The OTA's input pair went from 480 to
       180 um2 to straighten the transfer (design notes), which raises its random offset by about
       1.6 times; the mismatch bench is where that is judged.
   * - 17
     - The trimmed transfer bends at Kx = -0.5. The first cut's transfer bench at tt (Cg = 1 pF)
       gave fractional codes -123.12, 5.79 and 133.79 at Kx = -0.5, 0 and +0.5, a second difference
       of -0.91 LSB, and the same converter lay 0.65 to 0.88 LSB below its own line at -40 C and
       85 C with 1.62 V and 1.98 V.
     - high
     - The bend is mostly the integrator's lag 1/(F wu) on the T2 ramp, with F lowest at Kx = -0.5
       (design notes). The OTA's tail went from 20 to 30 uA and its second stage from 35 to 55 uA,
       with the nulling resistor at about 10 kOhm. The bend bench gave -0.30 LSB at tt on the first
       mirror, but -0.51 LSB with the larger mirror that holds the offset drift and -0.53 LSB with a
       2.7 pF Miller capacitor, and the transfer bench on the extracted core -0.725 LSB. The row is
       open after these three attempts, because the core's own bend is -0.79 LSB at ss_cold and
       0.5 LSB there needs about 1.6 times the unity-gain frequency. The charge left on SVG at the
       change from T1 to T2 turned out to bend the transfer as well, through 1/Cf. Once S2's wells,
       S4's control routing and S4's dummy had cut it from -10.7 to +1.1 fC, the transfer bench on the
       extracted core gave -0.282 LSB at tt, and the row is met (design notes).
     - Row transfer_bend (second difference of the trimmed fractional codes, at most 0.5 LSB) in the
       transfer bench at tt. The crossings convert at Kx = -0.5 and +0.5 (``make crossings``).
   * - 18
     - The trim read Kx = 0 and +0.5 and extrapolated its errors to -0.5. For an ideal converter
       (reference ratio 0.9875, 10.18 counts of latency, Cp = 0.2 pF, Cg = 0) read at TRIM_GAIN 0,
       190 and 191 the trim chose 79 and 22 and left +1.42, +0.48 and -0.45 LSB at -0.5, 0 and +0.5.
     - high
     - The trim reads Kx = -0.5 and +0.5, each at TRIM_GAIN 0, 2, 188 and 190 with TRIM_OFFSET 40,
       so that no reading saturates and each pair of lengths moves N2 by half a count at both
       states. The search judges -0.5, 0 and +0.5. On the same converter it chooses 82 and 23
       and leaves +0.18, -0.03 and -0.25 LSB.
     - ``tests/test_trim.py``: the case above with the old readings (reproduced) and the new ones;
       a sweep of 40 converters (reference ratio 0.95 to 1.05, latency -4 to 14 counts, Cg 0 and
       1 pF) against the trim's lines of the error budget (0.38 LSB), of which 6 are listed
       misses, the worst at 0.46 LSB. In a scratch sweep of 300 random converters (not kept),
       readings one clock apart left 44 over 0.38 LSB and 3 over 0.53 LSB, where readings half a
       clock apart (TRIM_GAIN 0, 1, 190, 191) left 71 and 19.
   * - 19
     - The OTA's offset drifts past its 60 uV share in some mismatch seeds, from the mirror, whose
       threshold mismatch reaches the input through gm3/gm1, which rises from 0.365 to 0.392 going
       cold.
     - medium
     - Mirror from w=36 l=6 to w=72 l=12, the same overdrive at half the gm3/gm1 slope per unit
       of mismatch. The mirror pole fell from 7.05 to 1.84 MHz at tt with the first tail current, and
       the phase margin rose.
     - Row ota_offset_drift (``benches/ota_offset.sp``, 20 seeds at tt, worst 42.2 uV, against
       79.4 uV before) and row autozero_reach (``benches/autozero_reach.sp``, 20 seeds, worst
       13.3 clocks of the slowest coarse ramp against 64).
   * - 20
     - CI had 260 s left of 30 minutes, with 38 conversions at about 320 CPU-seconds each, and
       the extracted core, more trim readings and the mismatch rows add to it.
     - medium
     - The conversion decks use KLU (302 s to 264 s for one reading at tt, with the same code), the
       trim and transfer benches may run 90 minutes, and the crossings and the bend and ramp
       design benches run outside CI. The power-on reset of the rail starts stays at 5 us, because
       the OTA's bias filter recovers from the rail in about that time. The autozero's back-off
       was kept, since shortening it changes the phase plan.
     - CI's logged wall time (README).
   * - 21
     - Kit MOS with m= and no mult= (the OTA's sinks, the bias's XM2, the OTA reference diode of
       three benches) took one mismatch draw for all their fingers.
     - medium
     - mult= equal to m= on every such device.
     - ``tests/test_netlists.py`` reads every netlist in spice/ for m= without an equal mult= and
       for m= on an own subcircuit.
   * - 22
     - With 0.2 LSB rms of noise on each reading, the first trim left 0.78 LSB of residual offset in
       one of 400 random trims of an ideal converter, against 0.75 LSB.
     - high
     - The mismatch bench runs impcdc/trim.py on the model's quantized codes, with the comparator's
       and integrator's noise from the noise bench drawn from the sample's own seed. Its first run
       left 0.97 LSB. Each reading is now repeated 8 times, and the search aims Kx = 0 at the
       transfer's bow (design notes, residual offset after the trim).
     - Row residual_offset (``benches/mismatch.py``, 20 samples at tt, Cg = 0 and 1 pF), and
       ``tests/test_trim.py`` for the bow.
   * - 23
     - model_agreement compares the model with the transistors at Kx = +0.25 only, so a model
       without the integrator's Kx-dependent lag would pass it and misjudge the bend at Kx = -0.5.
     - medium
     - The model holds the integrator's lag and the summing node's velocity error through the
       feedback capacitance of each ramp, from the core's loop gain at two feedback capacitances.
       The transfer bench, which converts at Kx = -0.5, 0 and +0.5 on transistors at tt, runs the
       model at the same trim codes beside them, so the check costs no conversion.
     - Row model_agreement_states (``benches/transfer.py``), beside the locked row, and
       ``tests/test_model.py`` (the lag bends the transfer downward).
   * - 24
     - The model's S2 leakage and the OTA's offset drift must come from the corner's own block runs,
       since each moves the trimmed gain at Kx = -0.5.
     - medium
     - impcdc/blocks.py runs the core as a follower at each supply and temperature, and reads the
       offset, both reference currents (which hold β with S1, R, S4 and the pins) and the leakage of
       S2 and S3 at the levels of T1 and T2. Nothing in the model is a typed constant of the circuit.
     - Rows error_after_trim_model (``benches/model.py``, five conditions at each corner) and
       mismatch_error_extremes (``benches/mismatch.py``).

Review of the drawn core and the model
--------------------------------------

The drawn core, the model, its block decks, the trim records and a CI run from a clean clone were
read as a designer would, and the cases below were raised with their failing figures. The fixes
changed the plan in three places: the model's terms, the layout method, and the comparator and the
bias drawn as well.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The model's resistor and switch decks simulated cdc_rint, cdc_tsw, cdc_rstsw and cdc_steersw
       as schematics without wire loads, while the converter simulates the extracted core, so R's
       delay and every leakage term were not the drawn core's.
     - medium
     - Every model deck instantiates the core whole: R's delay and T1's charge are read by stepping
       S1 inside it, the leakage with its plate nodes held, the OTA's gain inside it.
     - ``tests/test_model.py`` (no model deck instantiates a child of cdc_intcore); model_agreement.
   * - 26
     - T2's lag took 1/F as 1 + Csum/Cseries and left out Cg/C1 and SCP's own capacitance, about
       19% short at Kx = -0.5 with Cg = 1 pF.
     - medium
     - 1/F = (1 + (Cg + Cscp)/C1)(1 + Csvg/C2) + Csvg/C1, with Cscp measured by an AC drive on SCP
       and Csvg fitted from the loop gains; Cscp also enters T2's slope and the transition's charge.
     - ``tests/test_model.py`` (F against a nodal solution, Cg lengthens the lag); model_agreement
       and model_agreement_states.
   * - 27
     - The fine autozero ended lower on the model, whose comparator lag came from the preamp at
       100 kHz with the latch parked.
     - high
     - An autozero deck runs the front end with its doubler and latch through the fine staircase
       and gives the comparator's threshold on a slow ramp and the charge of one pulse; the model
       uses that threshold in the fine autozero and in T2 alike. The switching decks run at a
       reltol of 1e-4 and 0.2 ns steps, which the first decks lacked (design notes).
     - model_agreement (-0.33 LSB in a run at tt on the first core layout); ``tests/test_model.py``
       (the deck's reading on waveforms with a known answer, missing and garbled files).
   * - 28
     - The charge left on SVG at the change from T1 to T2 grew at 85 C and with the supply, 0.9 to
       1.3 LSB at Kx = -0.5 with Cg = 1 pF in one mismatch sample.
     - high
     - Read accurately, the step of SOUT spread 1.23 mV over supply and temperature. S2's pmos are
       now as narrow as its nmos and S4's dummy on SVG has half its area, which leaves 0.32 mV.
     - error_after_trim_model at every corner and condition; mismatch_error_extremes, whose
       switching figures come from 27 C and 1.8 V (design notes).
   * - 29
     - CI took 4447 s on 8 cores for 49 transistor conversions at about 13 CPU-minutes each.
     - medium
     - Profiled on one conversion: time points are set by the clock's and the logic's breakpoints,
       and most CPU time is device evaluation. Command benches start one ngspice each (signoff hands
       each one core, and three each had overloaded the machine), the drawn blocks have fewer
       fingers (168 to 99 MOS instances in the core), and conversions run at a reltol of 3e-3,
       which gave the same fractional code. The block decks of the command benches had run
       ngspice on two threads, the second spinning; every simulation now keeps to one, signoff
       runs a check on each core, and the trim's readings and the model's block runs go side by
       side while a core is free. No row, corner, seed or reading was dropped. CI still takes
       34 to 37 minutes on 8 cores against the aim of 30 (design notes).
     - CI's logged wall and CPU time (README).
   * - 30
     - The crossing record was made before the S2 well, S4 dummy and layout changes, on a
       schematic core without wire loads.
     - high
     - ``make crossings`` runs on the drawn and extracted blocks.
     - doc/crossings.txt.
   * - 31
     - doc/trim_typical.txt was the first cut's trim, labelled schematic.
     - medium
     - ``make trim`` reruns the present trim on transistors and says which blocks were schematics.
     - doc/trim_typical.txt.
   * - 32
     - The OTA mirror XM3/XM4 was laid ABABABAB, centroids a unit apart.
     - medium
     - ABBA with dummies.
     - ota_offset_drift and core_phase_margin on the extracted core.
   * - 33
     - R's body lay unguarded beside S1's gate rows, which toggle at 64 MHz.
     - medium
     - R and its end dummies on their own tap ring, S1 in its own rings beside the input pair.
     - Layout script; model_agreement and transfer_typical on the redrawn core.
   * - 34
     - The compensation sat above S1, so the OTA's nets ran across the core's logic, and half of
       the 52,735 um2 outline was empty.
     - low
     - Miller capacitor and RZ beside the second stage; 29,152 um2.
     - core_phase_margin; the core's area figure.
   * - 35
     - The core's layout script carried a channel router of about 350 lines.
     - medium
     - Each block is a short hand-placed script (434, 445 and 258 lines) on shared device, via and
       ring procedures.
     - DRC, LVS and the rows of signoff/cdc_intcore.toml, cdc_comp.toml and cdc_bias.toml.
   * - 36
     - ``make convert`` failed on a clean clone: the demo bench simulates the drawn core, whose GDS
       the target never built.
     - high
     - Every target that runs a bench on a drawn block builds the layouts first.
     - ``tests/test_make.py`` (a dry run of each such target from a clean tree).
   * - 37
     - Counted as routed, with a clock tree of clkbuf_16, the logic took the converter to
       234.15 uA at tt.
     - medium
     - Clock gates on 29 rarely changing flops, and a tree of clkbuf_2 and clkbuf_4.
     - supply_current, with the logic from the routed layout's SPEF.
