IMPCDC datasheet
================

IMPCDC is a capacitance-to-digital converter for a MEMS accelerometer or pressure sensor, built as
a hard macro on the SKY130 kit. The sensor's two capacitors, C1 = C0(1 + Kx) and C2 = C0(1 - Kx)
with C0 = 4 pF, are the feedback of a dual-slope integrator. The converter returns a 9-bit
two's-complement CODE of 256·Kx for Kx from -0.5 to +0.5, at up to 16 kS/s from a 32 MHz clock, with
both supplies from 1.62 to 1.98 V and -40 to 85 C. Each part is trimmed once at 27 C and 1.8 V with
two codes, TRIM_GAIN (the length of T1) and TRIM_OFFSET (the count preset).

During T1, VREFP drives a current through the integrating resistor R into C1 while S2 shorts C2, and
SOUT falls below VCM. S2 then opens and S4 steers R to SVG, and during T2 VREFN draws the current back
through C1 and C2 in series until SOUT crosses VCM again. T2 is counted in half clocks (64 MHz), so
with T1 = 256 clocks and equal currents N2 = 256(1 - Kx) and CODE = 256 - N2 = 256·Kx. An autozero
before T1 brings SOUT to the comparator's threshold, so that the integrator's and the comparator's
offsets do not enter the code.

The integrator core cdc_intcore (OTA, R and S1 to S4), the comparator cdc_comp (input filters,
preamp, latch and clock doubler) and the bias cdc_bias are drawn and extracted. The interface cells
between the logic and the switches are the kit's and are simulated as schematics. The control logic
is synthesisable SystemVerilog, placed and routed by the kit's OpenROAD flow on sky130hd.

Block diagram
-------------

::

   VREFP VREFN VCM
     |     |    |           R
   [ S1 reference select ]--/\/\/\--[ S4 steer ]--+-- SCP while S2 is closed
                                                  +-- SVG during T2

   sensor, off chip:   SVG ---| C2 |--- SCP ---| C1 |--- SOUT

   SVG ---[ S2 ]--- SCP          S2 shorts C2 until T2
   SCP ---[ S3 ]--- SOUT         S3 shorts C1 between conversions

   SVG --(-)
           OTA ------------------------------------------ SOUT
   VCM --(+)

   SOUT, VCM --> preamp --> latch --> control logic --> CODE, DONE, ERR
   CLK --> clock doubler --> 64 MHz evaluation pulses
   bias --> OTA and preamp currents

=========== ============================================================= ===================
Block       Contents                                                      View
=========== ============================================================= ===================
cdc_intcore OTA, R (2.5 MOhm at tt), S1 reference select, S2 T-switch, S3 drawn and extracted
            reset switch, S4 steering switch with its charge dummy
cdc_comp    input filters, preamp, latch and clock doubler                drawn and extracted
cdc_bias    OTA and preamp bias currents                                  drawn and extracted
cdc_ctrl    phase sequence, counters, CODE and ERR                        SystemVerilog, routed
=========== ============================================================= ===================

Pins
----

================ ========= ======== =========================================================
Pin              Direction Domain   Function
================ ========= ======== =========================================================
VDDA             supply    analog   analog supply, 1.62 to 1.98 V
VSSA             supply    analog   analog ground
VDDD             supply    digital  logic supply, 1.62 to 1.98 V
VSSD             supply    digital  logic ground
VCM              input     analog   common-mode reference, 0.9 V
VREFP            input     analog   upper reference, 1.15 V
VREFN            input     analog   lower reference, 0.65 V
SVG              analog    analog   OTA inverting input, to the outer plate of C2
SCP              analog    analog   common plate of C1 and C2
SOUT             analog    analog   integrator output, to the outer plate of C1
CLK              input     digital  32 MHz clock
RST_N            input     digital  asynchronous reset, active low
START            input     digital  starts a conversion when high at a rising CLK edge in idle
TRIM_OFFSET[6:0] input     digital  count preset, 7-bit two's complement, -64 to 63
TRIM_GAIN[7:0]   input     digital  T1 length, 0 to 255
CODE[8:0]        output    digital  result, 9-bit two's complement, -256 to 255
DONE             output    digital  high for one clock when CODE and ERR are new
ERR              output    digital  the result is not valid (see the ERR rules below)
================ ========= ======== =========================================================

The references are driven from outside the macro. The converter benches drive VCM, VREFP and VREFN
each through 1 kOhm with 2 pF at the pin and the clock through 50 Ohm with 0.5 ns edges, and load SVG
and SOUT with 1 pF of pad capacitance each. They add 0.2 pF of stray capacitance across each sensor
capacitor, and a stray Cg from SCP to ground of 0 or 1 pF. The trim pins are static and must not
change during a conversion.

After power-up, RST_N must be held low for at least 5 us, the time that the bias and the OTA need to
settle from a rail. RST_N clears every flop at once, but its release passes through two flops, so
START is ignored for the two clocks that follow.

Conversion
----------

A conversion starts on the rising CLK edge at which the logic is idle and START is high. While START
stays high, the next conversion starts as soon as the logic is idle again. Lengths are in clocks of
CLK (31.25 ns), and N2 is counted in half clocks.

.. list-table::
   :header-rows: 1
   :widths: 14 20 22 10 34

   * - Phase
     - Length (clocks)
     - R driven from
     - S2
     - Ends
   * - IDLE
     - until START
     - VCM
     - closed
     - when START is high
   * - WAKE
     - 2
     - VCM
     - closed
     - after its length, and its last evaluation chooses the direction of the coarse autozero
   * - AZ_COARSE
     - at most 128
     - VREFP if SOUT is above the threshold, VREFN if below
     - closed
     - at the first evaluation past the threshold, or by abort at AUTOZERO_LIMIT = 128
   * - AZ_BACKOFF
     - 12
     - VREFP
     - closed
     - after its length, 24 counts below the threshold
   * - AZ_HOLD
     - 8
     - VCM
     - closed
     - after its length, by abort if the comparator still reads high
   * - AZ_FINE
     - at most 128
     - VREFN during each 64 MHz pulse
     - closed
     - at the first evaluation that reads high, with FINE dropped two half clocks later, or by abort at
       128
   * - T1
     - (448 + TRIM_GAIN)/2
     - VREFP
     - closed
     - after its length, on a falling edge for an odd TRIM_GAIN
   * - SETTLE
     - 8
     - VCM
     - closed
     - after its length
   * - OPEN_S2
     - 1
     - VCM
     - open
     - after its length
   * - STEER
     - 1
     - VCM, R steered to SVG
     - open
     - after its length
   * - T2
     - at most 512
     - VREFN, R steered to SVG
     - open
     - at the first evaluation that reads high, or at T2_LIMIT = 512
   * - REPORT
     - 1
     - VCM
     - closed
     - after its length, with CODE and ERR set
   * - RECOVER
     - 8
     - VCM
     - closed
     - after its length, then at least one clock in IDLE

S3 is open from WAKE to the end of T2 and closed otherwise. The comparator is evaluated after every
CLK edge, rising and falling, from WAKE to the end of T2 except in T1 and SETTLE. T1 runs from 224 to
351.5 clocks (7.00 to 10.98 us), and TRIM_GAIN 64 gives the nominal 256 clocks.

N2 is the number of the first T2 evaluation that reads high, counted in half clocks from the rising
edge on which T2 starts. The result is then

   CODE = 256 + TRIM_OFFSET - N2, limited to -256 to 255.

ERR is set, with CODE, when any of these holds:

- the coarse or the fine autozero ran 128 clocks without a crossing,
- the comparator still read high at the end of AZ_HOLD,
- T2 ran 512 clocks without a crossing, or its crossing lay at N2 = 1023 or later,
- CODE was limited (the difference lay outside -256 to 255),
- N2 was below N2_MIN = 16.

Every abort, and a T2 without a crossing, reports N2 = 1023, so CODE reads -256 with ERR high. DONE
rises on the rising edge that ends REPORT, together with the new CODE and ERR, and stays high for one
clock. CODE and ERR hold until the next REPORT, and RST_N clears all three.

Electrical characteristics
--------------------------

Every figure comes from one whole CI run (``.ci/run`` on a clean clone of commit 1a7745c, 6122 s), as
recorded in the Results section of the project overview. Each figure is the worst over the corners where its row runs (tt at 27 C
and 1.8 V, ss_cold at -40 C and 1.62 V with high R and C, ff_hot at 85 C and 1.98 V with low R and
C). The Source column reads "extracted blocks" where the bench simulates the extracted integrator
core, comparator and bias with the kit's interface cells as schematics, names the extracted block
where a bench holds one alone, and reads "schematic" where every block is a schematic.

.. list-table::
   :header-rows: 1
   :widths: 18 16 26 8 12 20

   * - Row
     - Limit
     - Value
     - Corner
     - Source
     - Run
   * - error_after_trim
     - -2 to +2 LSB
     - 1 LSB (code 129 at Kx = +0.5, TRIM_GAIN 94, TRIM_OFFSET 21)
     - ff_hot
     - extracted blocks
     - CI run, trim bench
   * - transfer_typical
     - -2 to +2 LSB
     - 1 LSB (codes -128, 1, 128 at Kx = -0.5, 0, +0.5, Cg = 1 pF, TRIM_GAIN 160, TRIM_OFFSET 24)
     - tt
     - extracted blocks
     - CI run, transfer bench
   * - transfer_bend (own row)
     - -0.5 to +0.5 LSB
     - -0.421 LSB (fractional codes to the comparator's trip -121.22, 6.97 and 134.75)
     - tt
     - extracted blocks
     - CI run, transfer bench
   * - noise
     - at most 0.4 LSB rms
     - 0.233 LSB rms, an estimate from .noise
     - ff_hot
     - extracted blocks, R's schematic
     - CI run, noise bench
   * - phase_margin
     - at least 60 deg
     - 72.0 deg
     - ss_cold
     - extracted core and bias
     - CI run, stability bench
   * - core_phase_margin (own row)
     - at least 60 deg
     - 72.0 deg
     - ss_cold
     - extracted core
     - CI run, the core's configuration
   * - comparator_noise
     - at most 0.4 LSB rms
     - 0.172 LSB rms, an estimate from .noise
     - ff_hot
     - extracted comparator
     - CI run, the comparator's configuration
   * - startup, bias_startup
     - at most 5 us
     - 0 us after the 100 us supply ramp reaches 95%
     - all
     - extracted bias
     - CI run, startup bench
   * - conversion_time
     - at most 25 us
     - 20.70 us (20.61 us at tt)
     - ff_hot
     - extracted blocks
     - CI run, conversion bench
   * - supply_current
     - at most 220 uA
     - 196.67 uA while converting, logic included as its routed layout with the clock tree and
       wiring (156.42 uA analog, 0.22 uA interface cells, 40.03 uA logic)
     - tt
     - extracted blocks
     - CI run, current bench
   * - logic_bench
     - 0 failures
     - 0
     - none
     - RTL and netlist
     - CI run, logic bench
   * - reference_switch (own row)
     - at most 1000 Ohm
     - 712.5 Ohm
     - ss_cold
     - schematic
     - CI run, switches bench
   * - ota_headroom (own row)
     - at least 50 mV
     - 149.9 mV (155.4 mV at tt, -40 C, 1.62 V)
     - ss_cold
     - OTA schematic, extracted bias
     - CI run, ota_headroom bench
   * - ota_gain (own row)
     - at least 80 dB
     - 90.5 dB
     - ff_hot
     - OTA schematic, extracted bias
     - CI run, ota_headroom bench
   * - ota_psrr (own row)
     - at least 75 dB
     - 107.0 dB
     - ff_hot
     - OTA schematic, extracted bias
     - CI run, ota_headroom bench
   * - preamp_headroom (own row)
     - at least 50 mV
     - 137.6 mV (156.3 mV at tt, -40 C, 1.62 V)
     - ss_cold
     - extracted blocks
     - CI run, preamp_headroom bench
   * - preamp_gain (own row)
     - at least 10
     - 12.9
     - ff_hot
     - extracted blocks
     - CI run, preamp_headroom bench
   * - plate_settling (own row)
     - at most 25 uV
     - 0.337 uV
     - ss_cold
     - extracted blocks
     - CI run, trim bench
   * - autozero_mismatch_errors (own row)
     - ERR 0 in every sample
     - ERR 0 in 4 of 4 samples
     - tt
     - extracted blocks
     - CI run, demo bench
   * - autozero_directions (own row)
     - 0.25 to 0.75 of the samples ramp up
     - 2 of 4 ramped up
     - tt
     - extracted blocks
     - CI run, demo bench
   * - ota_offset_drift (own row)
     - at most 60 uV in each of 20 seeds
     - 25.1 uV (seed 5)
     - tt
     - schematic
     - CI run, ota_offset bench
   * - autozero_reach (own row)
     - at most 64 clocks in each of 20 seeds
     - 15.3 clocks (seed 12)
     - tt
     - OTA schematic, extracted comparator and bias
     - CI run, autozero_reach bench
   * - rail_start_high (own row)
     - ERR 0
     - 0
     - all
     - extracted blocks
     - CI run, trim bench
   * - rail_start_low (own row)
     - ERR 0
     - 0
     - all
     - extracted blocks
     - CI run, conversion bench

The logic's flow rows are met in the same run: the worst slack is 0.107 ns (hold at the fast corner)
and the routed layout has no routing or antenna violation.

The model rows come from the model bench at each corner, the mismatch bench (20 samples at tt) and
the agreement and transfer benches of the same run, on block simulations of the extracted core,
comparator and bias. Each error is the mean of 32 conversions less 256·Kx, the worst over Cg = 0
and 1 pF, Kx = -0.5, 0 and +0.5 and the five supply and temperature conditions of the model bench.

.. list-table::
   :header-rows: 1
   :widths: 24 18 30 28

   * - Row
     - Limit
     - Value
     - Where
   * - error_after_trim_model
     - -2 to +2 LSB
     - 1.000 LSB (-0.906 to +1.000 over the corners)
     - ss_cold
   * - inl (stretch)
     - at most 0.5 LSB
     - 0.202 LSB
     - ff_hot
   * - residual_offset
     - -0.75 to +0.75 LSB in each of 20 seeds
     - 0.391 LSB (-0.094 to +0.391)
     - tt, sample 8
   * - offset_before_trim (stretch)
     - reported, 20 seeds
     - -12.16 to +20.77 LSB at TRIM_GAIN 64, TRIM_OFFSET 0
     - tt
   * - mismatch_error_extremes (own row)
     - -2 to +2 LSB in each of 20 seeds
     - 1.156 LSB (-0.906 to +1.156)
     - tt, sample 3
   * - model_agreement
     - -1 to +1 LSB
     - +0.026 LSB (model 59.912, transistors 59.886)
     - tt
   * - model_agreement_states (own row)
     - -1 to +1 LSB
     - -0.845, -0.489 and -0.171 LSB at Kx = -0.5, 0 and +0.5
     - tt

Both agreement rows are met. Their attempts and what is known of the remaining difference are in
the design notes (sections Model against the transistors and its continuation).

Production trim
---------------

The trim runs at 27 C and 1.8 V. The part converts at two sensor states, Kx = -0.5 and +0.5, each at
TRIM_GAIN 0, 2, 188 and 190 with TRIM_OFFSET 40, and each of these eight readings is repeated 8 times
to average the comparator's and integrator's noise, 64 conversions in all (about 4 ms). The preset
of 40 keeps every reading clear of saturation, and the two lengths a clock apart at each end move N2
by half a count, which gives the fit resolution below one count. Every reading must end with ERR
low. Transistor simulations are noiseless, and eight equal readings give the same fit as one, so the
benches simulate each reading once.

The readings go into a code file, a CSV file whose first line is the header
``kx,trim_gain,trim_offset,code,err``, with one reading a line. Blank lines and lines that begin with
``#`` are skipped. Kx lies between -1 and 1, TRIM_GAIN between 0 and 255, TRIM_OFFSET between -64 and
63, CODE between -256 and 255 and ERR is 0 or 1. The readings of ``make trim`` (the trim bench at
tt on transistors, every drawn block extracted), recorded in doc/trim_typical.txt, were::

   kx,trim_gain,trim_offset,code,err
   -0.5,0,40,-41,0
   -0.5,2,40,-43,0
   -0.5,188,40,-180,0
   -0.5,190,40,-181,0
   0.5,0,40,169,0
   0.5,2,40,169,0
   0.5,188,40,120,0
   0.5,190,40,119,0

The trim codes are then found by::

   python3 -m impcdc.trim CODES.csv -o trim.txt

For each state, the trim fits N2 = slope·N1 + latency by least squares, with N1 the T1 length in
clocks and N2 = 256 + TRIM_OFFSET - CODE in half clocks. It interpolates both lines to Kx = 0, then
searches every TRIM_GAIN and TRIM_OFFSET for the least worst predicted mean error at Kx = -0.5, 0
and +0.5, and between equals for the least error at 0. Two states cannot see the transfer's bow, so
the code at Kx = 0 is predicted 0.3 LSB above the line through them (``--bow``). The value was set
from the trimmed transfer's second difference at typical, -0.6 LSB on the model and -0.73 LSB on the
transistors at the time, and was not reset since. The two codes are printed and written to the
output file, followed by comment lines with the fitted lines and the predicted errors. For the
readings above::

   trim_gain = 96
   trim_offset = 24
   # Kx -0.5: N2 = 1.47341 * N1 + 7.220
   # Kx +0.5: N2 = 0.52659 * N1 + 8.780
   # predicted mean error at Kx -0.5: +0.013 LSB
   # predicted mean error at Kx +0: +0.300 LSB
   # predicted mean error at Kx +0.5: -0.013 LSB

With these codes, the bench's check conversion at Kx = +0.5, the first after power-up with SOUT at
VDDA, gave CODE 128 with ERR low.

The command exits with 1 and one line on standard error, and writes no output file, when the code
file cannot be read or is garbled, or when the readings cannot be trimmed:

=================================================== ============================================================================
Case                                                Message
=================================================== ============================================================================
file missing or unreadable                          ``trim:`` followed by the system's message
wrong header                                        ``trim: FILE: the first line must be kx,trim_gain,trim_offset,code,err, not '...'``
a line with too few or too many fields              ``trim: FILE: line N has M fields, not 5: '...'``
a field that is not a number                        ``trim: FILE: line N is not a reading: '...'``
a field out of range                                ``trim: FILE: line N is out of range: '...'``
no reading at all                                   ``trim: FILE: no readings``
a reading with ERR high, or CODE at -256 or 255     ``trim: N reading(s) flagged ERR or saturated, first at Kx = K, TRIM_GAIN G``
other than two sensor states                        ``trim: the trim needs exactly two sensor states, found N: [...]``
a state read at one T1 length only                  ``trim: state Kx = K was read at one T1 length only, so slope and latency can't be told apart``
N2 rising with Kx                                   ``trim: N2 does not fall with Kx: the converter's slope is reversed or the states are mislabelled``
=================================================== ============================================================================

A saturated or ERR reading is refused with the whole file, because its CODE does not hold N2, and no
trim codes are written.

Curves
------

The first two pictures are made by ``make datasheet-plots``, which runs the two commands named in
their captions into build/datasheet and then draws them with scripts/datasheet_plots.py.

.. figure:: transfer_model.png

   Trimmed transfer of the model at tt, 27 C and 1.8 V, each point the mean code of 32 noisy
   conversions, Kx from -0.5 to +0.5 in steps of 1/64, at Cg = 0 and 1 pF, with the INL against the
   endpoint line (``signoff sim signoff/impcdc.toml model --corner tt``). Each load has its own trim.

.. figure:: conversion_waveform.png

   One transistor conversion at tt, 27 C and 1.8 V, Kx = +0.25, Cg = 0, TRIM_GAIN 64 and
   TRIM_OFFSET 0 (untrimmed), every drawn block extracted (``signoff sim signoff/impcdc.toml demo
   --corner tt --samples 0``). It gave CODE 53 with ERR low, a fractional code of 59.886 from SOUT's
   crossing of VCM, and 13.369 us from START to DONE. The coarse autozero ramped up (REFN), and T1
   and T2 are named where REFP and REFN are held.

.. figure:: cdc_intcore_layout.png

   The drawn integrator core, 29,152 um2 (``make layout-png``).

.. figure:: cdc_comp_layout.png

   The drawn comparator, 25,404 um2 (``make layout-png``).

.. figure:: cdc_bias_layout.png

   The drawn bias, 2,118 um2 (``make layout-png``).

Model
-----

The converter model (Python, impcdc.model) computes one conversion from the charge balance of T1 and
T2 and returns CODE and ERR by the logic's own counting rules. It holds:

- the T1 and T2 currents through R, from operating points of the core with the OTA's offset, S1, R,
  S4 and the pins' source impedance in them, less the summing node's error, which is the output's
  slope over the OTA's unity-gain frequency and the output's mean excursion over its DC gain,
- C1 in T1 and C1 and C2 in series in T2, with 0.2 pF of stray across each and Cg and the common
  plate's own capacitance at SCP,
- R's current delay, the extra charge time of T1, and the integrator's lag 1/(F ωu) on the T2 ramp,
  with Cg and the plate's and SVG's own capacitance in the feedback factor F,
- the leakage into the summing node in T1 and into SVG and SCP in T2, and the charge that S2's
  opening and S4's steer leave on SVG (with R's summing end) and on SCP,
- the reach of the coarse autozero against AUTOZERO_LIMIT, and the fine autozero's steps of VREFN,
  each the charge of one measured pulse, seen through R's delay, the integrator's lag and the
  comparator's lag, ending two half clocks after the first high evaluation,
- the comparator's offset, its threshold on a slow ramp, its lag and evaluation time after each
  edge, and each evaluation's T2 count against the same threshold,
- the integrator's and the comparator's noise from the noise bench, drawn for every conversion.

Its parameters come from seven block decks in impcdc/blocks.py, each on the whole extracted core or
front end: the core's operating points, the integrator's loop gain and the plate's own capacitance,
S1 stepped inside the core (R's delay and T1's charge), the plates' leakage, the steps of SOUT and
SCP as S2 opens and S4 steers, the comparator, and a run of the front end through the fine
autozero. They run at the process corner of the bench at 27 C and 1.8 V and at -40 C and 85 C with
1.62 V and 1.98 V. The model bench runs the production trim on the model's noisy, quantised codes
at 27 C and 1.8 V (the readings above, each repeated 8 times), for Cg = 0 and 1 pF, then judges the
mean error of 32 conversions at Kx = -0.5, 0 and +0.5 at each of the five conditions, and the INL
over 65 points at the trim's condition. In the mismatch bench the switching decks run at 27 C and
1.8 V alone and there is no autozero deck (see the project overview).

The model leaves out the OTA's higher poles and slewing, the comparator's kickback in T2,
the back-off and hold of the autozero (only the coarse phase's reach is checked), the power-on reset
and rail starts, the supply current, and device mismatch, which only the mismatch bench adds. It is
judged against transistor conversions at typical by the agreement bench and, at the transfer
bench's three states, by the transfer bench itself. In the CI run above, the model read 0.026 LSB
above the transistors at Kx = +0.25, and 0.845, 0.489 and 0.171 LSB below them at Kx = -0.5, 0 and
+0.5 (TRIM_GAIN 160, TRIM_OFFSET 24, Cg = 1 pF), so both rows are met.
