Design notes
============

Each design failure met while building the first transistor converter is kept here with its cause and
its fix. Figures are from the schematic at typical unless a corner is named.

Switch controls shorted in the front end
----------------------------------------

The first converter run held SOUT at 1.78 V for the whole transient and every conversion ended with ERR.
cdc_afe named the buffered switch controls ``s2on``, ``s3on``, ``s4svg`` and ``dblen``, the same names
as its own ports in another case. SPICE names are not case sensitive, so each kit buffer had its input
and output on one node. The internal nets were renamed (``s2drive``, ``s3drive``, ``s4drive``,
``enable``).

Integrator railed at the operating point
----------------------------------------

The logic's output bridges give 0 V at the operating point, so S2 and S3 were open there. The OTA then
had no feedback and its output sat at the upper rail. Once the logic closed S2 and S3, the OTA took
more than 1 us to recover, and the autozero started before it had. The autozero ran the output to
0.48 V and the fine phase timed out. The converter deck now sets the reset state's closed S2 and S3 as
initial conditions of the operating point, and START follows 100 ns after the reset is released. In
a follower run of cdc_ota with cdc_bias started at the upper rail by an initial condition, the output
was back at VCM by 5 us at every corner (a scratch deck that was not kept), so what was seen here is a
slow recovery rather than a second stable state.

Simulation time of one conversion
---------------------------------

The first conversion took 7.4 minutes of one core for 14 us. ngspice caps its internal step at the
print step, and the deck asked for 0.2 ns. The transient now prints at 1 ns with a 4 ns cap on the
step. The co-simulated logic carried 37 kit cells on bridges, most of them for static trim pins and
for the code outputs. The trim codes now reach the logic as plusargs and the logic writes each code to
a file, which leaves 11 bridged pins, each with its kit cell. One conversion of 14 us now takes about
6 minutes at typical.

Noise referred by the wrong gain
--------------------------------

The first noise figure was 2.5 LSB. The preamp's output noise was divided by its gain at each
frequency, so noise above the preamp's 9 MHz pole was referred by a falling gain and grew. The ramp at
the comparator is slow, so the output noise is now referred by the low-frequency gain. The figure then
showed a preamp gain of 0.88, because the 1 TOhm resistor that gave the noise run its operating point
was weaker than R, which held SVG at VCM while the OTA output sat at 1.52 V. The resistor is now
1 GOhm, well below A0 times R, and the operating point is correct.

Reference switch resistance at ss_cold
--------------------------------------

S1 first had a 6 um PMOS on VREFP and measured 1.45 kOhm at ss_cold, above the 1 kOhm that the
error budget assumes. Its PMOS is now 12 um, and the NMOS on VREFN 4 um. The switches bench gives
713 Ohm and 627 Ohm at ss_cold, 646 Ohm and 334 Ohm at tt.

Back-off too short after an upward coarse autozero
--------------------------------------------------

In a run of two conversions back to back at typical (Kx = +0.25), the second conversion started below
the threshold, so its coarse autozero ramped up with VREFN. The output crossed the threshold and kept
rising for about 100 ns, through the detection latency, R's delay and the OTA's settling, to about
2.7 mV above it. The 6 clocks of VREFP that followed took it down by only about 1.1 mV, the comparator
still read high at the end of the hold, and the conversion ended with ERR. The back-off is now 12 clocks.
The reset after a conversion was also lengthened from 3 to 8 clocks, six time constants of S3 with the
largest C1 at ss_cold, so that every conversion starts from the same reset level.

Noise at ff_hot
---------------

The noise bench gave 0.52 LSB at ff_hot against the specification's 0.4 LSB, 0.40 LSB of it from the
preamp and 0.31 LSB from the integrator. The preamp's gain falls to about 11 there, and its 9 MHz
bandwidth passed the OTA's noise above the loop crossover too. The capacitor across the preamp outputs
went from 16 to 100 um2, which puts the preamp's pole near 2.2 MHz (preamp noise bench, tt). The noise
bench then gives 0.33 LSB at ff_hot and 0.20 LSB at tt. Later the noise bench's own operating point was found to
be part of this: its 1 GOhm DC path from SOUT to the plates carried 26 pA of junction leakage at
85 C, which put SOUT 26 mV above VCM and compressed the preamp's gain. The DC path is now a 1 GH
choke, noiseless and open across the band, and with the same cells the bench gives 0.28 LSB at
ff_hot, with a preamp gain of 12.7 (scratch runs of the noise bench before the OTA change below). The preamp's lag moves the comparator's trip on
a 50 mV/us ramp from 1.5 mV to 3.8 mV (comparator bench, tt, on the stand-in bias of the note
below), a delay of about 50 ns that the trim removes along with the rest of the latency.

First conversion after a start at the lower rail
------------------------------------------------

With SOUT held at 0 V for the operating point and RST_N released after 300 ns, the first conversion
ended with ERR after 0.8 us at typical. The OTA came out of the rail ringing, and its bias node, which
has a filter resistor, kept SVG drifting by about 15 mV for another microsecond, so the autozero ended
with the comparator still high. The conversion bench at first printed the 0.8 us of that aborted
conversion as its conversion time, which met the row. A start from either rail now gets a 5 us
power-on reset, the time that the start-up row allows the bias, and the conversion bench prints no
conversion time for a conversion that ends with ERR.

Device bypass bent the ramps
----------------------------

Transfer runs at typical gave codes that jumped by 5 to 8 between T1 lengths half a clock apart,
where they should move by half a count. Slopes fitted to SOUT over 0.5 us windows of one T1 wandered
by 10% (for example -11.7 to -18.2 mV/us at Kx = +0.5), with SVG steady and the references still.
The same conversion with ``.options bypass=1`` removed gave slopes steady to 0.1%, and codes half a
count apart (scratch runs of two conversions each way at tt, whose script was not kept). Bypass lets ngspice skip a device's evaluation when its terminal voltages barely move,
which the slow integrator nodes do between clock edges; the charge that it skipped was lost. Device
bypass is now off. To win back the time, the co-simulated logic raises a bench-side pin once it has
recorded its result, and a single-conversion deck stops there, instead of at an upper bound of the
conversion time. A reading of the trim now takes about 4 minutes at typical.

Transfer bent by the integrator's lag on the T2 ramp
----------------------------------------------------

With bypass off, the trimmed transfer at typical read -131, 0 and +128 at Kx = -0.5, 0 and +0.5,
3 LSB outside the straight line through the two trim states (transfer bench, ``signoff sim`` at tt).
Splitting each N2 into the ideal ramp from SOUT's level at the start of T2, the ramp's lag at its
start and the comparator's trip delay showed the lag at 17.7, 14.0 and 14.4 half clocks, against
7.6, 7.3 and 7.4 for the trip delay. The lag of a ramp through the integrator's loop is 1/(F ωu)
with F the feedback factor from SOUT to SVG with S2 open. SVG carries its 1 pF pad and the OTA's
input capacitance, so F is lowest at Kx = -0.5 and is not linear in Kx, and a two-state trim cannot
remove that part. A loop-gain run with the sensor at Kx = -0.5, 0 and +0.5 gave the lag from the gain
at 100 kHz as 11.4, 9.2 and 10.3 half clocks, a bend of 3.3, close to what the conversions showed
(a scratch copy of the stability bench with those three cases, not kept).

The OTA's input pair went from w=80 l=6 to w=60 l=3, which takes most of its gate capacitance off
SVG, the Miller capacitor from 9 pF to 3.6 pF, and the second stage from 17.5 uA to 35 uA with a
shorter PMOS, so that its pole stays well above the higher crossover. The loop-gain run then gives a
bend of 0.85 half clocks. Phase margin is 73.5, 82.4 and 67.8 degrees at tt, ss_cold and ff_hot, the
OTA gain at least 88.5 dB and its headroom at least 172 mV at every corner, and the noise 0.20 LSB at
tt and 0.25 LSB at ff_hot (stability, ota_headroom and noise benches, ``signoff sim`` at each corner).
The transfer bench at typical then reads -129, 0 and +128 after the trim (TRIM_GAIN 156,
TRIM_OFFSET 27), within 1 LSB. What is left is a lag bend of 1.3 half clocks, which a bend of -0.4
in the trip delay and of -0.9 in the ideal ramp (the current that SVG's offset during each ramp takes
from R) nearly cancel.

An earlier try did not reach the cause. Reference decoupling on VCM and VREFP/VREFN, and a 20 kOhm
and 0.5 pF filter at each comparator input, cut the 64 MHz kicks of the comparator on VCM from
3.5 mV to 0.44 mV and on SOUT from 5 mV to 2.4 mV; the runs that judged them had device bypass on,
so they showed no clear change to the transfer. They stay in. Measured again with bypass off, in one
conversion at tt (Kx = 0, Cg = 1 pF, TRIM_GAIN 156, TRIM_OFFSET 27) for each of three netlists, as
peak-to-peak departures from a running mean over the last 0.55 us of the fine autozero: VCM 0.31 mV
and SOUT 0.12 mV as built, SOUT 1.27 mV without the comparator's input filter, and VCM 2.67 mV without
the reference capacitors (scratch runs whose script was not kept). The codes were 0, +1 and 0.

Preamp and comparator benches on a stand-in bias
------------------------------------------------

The preamp headroom, preamp noise and comparator benches fed the preamp from an ideal 5 uA source
through a PMOS mirror, while the converter feeds it from cdc_bias, whose constant-gm current moves
with corner, supply and temperature. The headroom rule was therefore judged at a current the preamp
never gets: at tt, -40 C and 1.62 V the bias gives less, and the least vds - vdsat there was
183.75 mV on the stand-in and is 156.8 mV on cdc_bias (the bleed sinks beside the loads). At tt the
figures moved from 196 mV to 202.5 mV and the gain from 15.2 to 15.49 (``signoff sim
signoff/impcdc.toml preamp_headroom --corner tt``, schematic). The three benches now run on
cdc_bias with the OTA's reference diode on its other output. On it the comparator bench reads its
trip at 4.55 mV and -4.86 mV on the 50 mV/us ramp, mostly the preamp's 72 ns pole, and 41.6 uA
(``signoff sim signoff/impcdc.toml comparator --corner tt``, schematic). The comparator and the two
noise benches are benches of the configuration with no row of their own, so ``signoff run`` in CI
leaves them out (its report says so) and they run by hand with ``signoff sim``. In the whole CI run
that followed, on the commit that made this change (``.ci/run`` on a clean clone, schematic), the
least preamp headroom was 137.3 mV at ss_cold and the least preamp gain 12.7 at ff_hot, against
187 mV at ff_hot and 13.1 at ff_hot on the stand-in.

Offset drift of the OTA in mismatch seeds
-----------------------------------------

The summing node's error budget allows the OTA offset to drift by 60 uV over supply and temperature,
because through SVG's offset from VCM the two reference currents differ, and a change of the offset
after trim moves the gain by about 3 LSB per mV at Kx = -0.5. The OTA offset bench
(``benches/ota_offset.sp``) runs cdc_bias into cdc_ota as a follower, as in reset, with the preamp's
reference diode on the bias's other output, VCM through the pin's 1 kOhm and 18 pF, SOUT back to SVG
through 2 kOhm for the closed switches, and 1 pF pads. Each sample measures its offset at 27 C and
1.8 V, then at -40 C, 1.62 V and at 85 C, 1.98 V after ``reset``, and its row holds the larger
change to 60 uV in each of 20 seeds. The conditions set inside the deck give the same figures as
separate runs: the offset at -40 C, 1.62 V without mismatch reads 2.289 uV here and in the
ota_headroom bench, and samples 1 to 3 of a run with ``--at temp=-40 --at vdd=1.62`` read exactly
the cold offsets of the same samples at 27 C.

With the mirror at w=36 l=6, two of the 20 seeds drifted more than 60 uV: seed 10 (-1700 uV at
27 C) by -79.4 uV at -40 C, 1.62 V, and seed 1 (+874 uV) by +62.5 uV (``signoff sim
signoff/impcdc.toml ota_offset --corner tt --samples 20``, schematic). Without mismatch the pair's gm
moved only from 184.6 to 178.1 uS (a scratch copy of the bench that printed the devices' gm, run
with ``--schematic``). The kit's mismatch is a threshold shift alone, so the pair's own shift
reaches the input one to one at every temperature. The mirror's shift reaches it through gm3/gm1,
which rose from 0.365 to 0.392 cold, because the mirror works in strong inversion and the pair in
weak inversion. At a given current this term scales as 1/L of the mirror, whatever its W. The drift
is therefore not in proportion to the offset, most of which is the pair's: seed 3 (-1507 uV)
drifted by 7.4 uV.

The seeds named in the design review's findings on the first cut (seed 5 at -936 uV drifting -71.4 uV, seed 3 by
+62.1 uV) are not reproduced here. The kit draws each device's shift in netlist order, so a seed
number is a different die in every deck: moving the preamp's reference diode below the OTA in this
deck took seed 3 from -1507 uV to -301 uV. The spread is alike, with drifts of -79.4 uV and
+62.5 uV at the extremes here.

Mirror sizes tried, each with XM6 at four times the mirror's W/L, are listed below. Drift is the
worst of seeds 1 to 20 and of a second draw (``--seed 2``) of the ota_offset bench, headroom is the
ota_headroom row at ss_cold, phase margin the stability row at ff_hot, and the mirror pole the -3 dB
point of D1 in an open-loop copy of the ota_headroom bench at tt (a scratch run, not kept).

=========  ========  ====================  ==================  =================  ====================  ===============
Mirror     XM6       Drift, seeds 1 to 20  Drift, second draw  Headroom, ss_cold  Phase margin, ff_hot  Mirror pole, tt
=========  ========  ====================  ==================  =================  ====================  ===============
w=36 l=6   w=48 l=2  79.4 uV               62.0 uV             172.3 mV           68.3 deg              7.05 MHz
w=54 l=9   w=48 l=2  55.3 uV               44.0 uV             not run            not run               not run
w=60 l=10  w=48 l=2  50.1 uV               39.3 uV             not run            not run               not run
w=36 l=12  w=24 l=2  44.3 uV               34.6 uV             99.0 mV            68.5 deg              not run
w=48 l=12  w=32 l=2  43.9 uV               34.0 uV             131.1 mV           72.4 deg              2.31 MHz
w=72 l=12  w=48 l=2  42.2 uV               32.3 uV             170.8 mV           76.8 deg              1.84 MHz
=========  ========  ====================  ==================  =================  ====================  ===============

The mirror is now w=72 l=12, whose overdrive, and with it every operating point, is that of the old
mirror, and XM6 is unchanged. Every seed now holds: the worst is seed 10 at -42.2 uV, and the hot
drift is at most 20.8 uV. The OTA's other rows before and after the change (``signoff sim
signoff/impcdc.toml ota_headroom``, ``stability`` and ``noise`` at each corner, and ota_headroom at
tt with ``--at temp=-40 --at vdd=1.62``, schematic):

=====================  ==============  ==============  ==============  =================
Row, before and after  tt              ss_cold         ff_hot          tt, -40 C, 1.62 V
=====================  ==============  ==============  ==============  =================
ota_headroom, mV       239.97, 239.92  172.30, 170.83  270.78, 270.78  179.53, 179.48
ota_gain, dB           95.21, 97.59    96.10, 98.22    88.53, 91.12    96.34, 98.51
ota_psrr, dB           107.39, 110.96  104.26, 108.15  104.30, 107.64  106.74, 111.08
phase_margin, deg      73.97, 78.68    82.71, 75.30    68.28, 76.77    not run
noise, LSB             0.197, 0.206    0.166, 0.172    0.254, 0.267    not run
=====================  ==============  ==============  ==============  =================

The larger gate moves the mirror pole on D1 from 7.05 to 1.84 MHz at tt (8.68 to 2.25 MHz at
ss_cold, 6.50 to 1.68 MHz at ff_hot). Above it half of the pair's signal current is lost, so the
loop crossovers at tt fall by 35 to 45%, for example from 7.88 to 4.29 MHz with S2 closed at Kx = +0.5
and Cg = 0 at tt, and from 3.48 to 2.25 MHz with S2 open at Kx = -0.5 and Cg = 1 pF. The lag of
a slow ramp depends on gm1/Cc below the pole and does not change, but every step of the fine
autozero settles more slowly. After the change the demo conversion under 4 mismatch samples at tt
ended with ERR low in all four, with codes 49, 47, 47 and 48, and two coarse autozeros ramped up
(``signoff sim signoff/impcdc.toml demo --corner tt --samples 4``, schematic). The trim, transfer,
conversion and current benches were not run after the change.

Reach of the coarse autozero
----------------------------

The coarse autozero starts from the reset level, SOUT = VCM plus the OTA offset, and ramps SOUT
through R into C1 until the comparator trips at VCM plus its own offset. It must get there within
AUTOZERO_LIMIT (128 clocks). The autozero reach bench (``benches/autozero_reach.sp``) feeds cdc_ota,
as a follower, and cdc_comp, which compares SOUT with VCM, from one cdc_bias, so both offsets
belong to one die. The comparator's trip point is found by bisection on a static input, 12 steps
over 60 mV, each a 64 ns transient read at its fourth decision, so it holds neither the preamp's lag
nor hysteresis. In seeds 1 and 3 a ramp of 2 mV/us each way on the same die, in scratch copies of
the run deck, gave the mean of its two trip points within 25 uV of the bisection.

The slowest ramp has 250 mV less the OTA offset across R at its largest, with the pin's 1 kOhm and
S1's 1 kOhm, into C1 at Kx = +0.5 with its 0.2 pF stray (6.2 pF). R is largest with res high at
85 C, 2.8526 MOhm (``signoff sim signoff/impcdc.toml rint --corner ss_cold --at temp=-40,27,85``,
schematic), so the ramp is 441.4 uV a clock with no offset and 128 clocks reach 56.5 mV. The row
holds the clocks that each seed's OTA offset less its comparator trip point needs to 64, half of
AUTOZERO_LIMIT. In 20 seeds the worst, seed 3, needs 13.3 clocks for 5.87 mV, nearly all of it the
comparator's (``signoff sim signoff/impcdc.toml autozero_reach --corner tt --samples 20``,
schematic). Over the 20 seeds the comparator's trip point has a spread of 2.74 mV rms against
0.69 mV for the OTA offset.

The first version of the bench ramped SOUT through the trip point at 5 mV/us with the time step
capped at 0.5 ns. At that step the latch's 3 ns evaluations came out at random, and CMP read high
with SOUT 2.7 mV (45 mV at the preamp's output) below the trip point. At a 0.1 ns cap the decisions
were steady over 300 ns. The bench now takes every decision at 20 ps, and the bisection costs 32 s
a sample, against 104 s for that first version with its dc sweep.

Reference switch slowed by the wiring of the first core layout
--------------------------------------------------------------

The first conversion on the extracted core (``signoff sim signoff/impcdc.toml demo --corner tt
--samples 0``) ended with ERR after 4.8 us and code -256. SOUT moved by about 0.7 mV/us in the fine
autozero, where the schematic moves it by about 3.9 mV/us (read from the waveforms of both runs). That
floorplan put the n-type and p-type devices of S1 in two groups side by side and ran every net that
reached two routing channels along a trunk at the left edge of the core. The inner nets of S1 then
carried 30 to 41 fF in the extraction (ca 41.1 fF, cb 40.4 fF, selnd 38.5 fF, selpd 37.5 fF), where
the schematic had estimated 1 fF. The make delay of S1 is set by inverters with l = 1 um on these
nets, and the fine autozero closes S1 on VREFN only for the short pulses on SELN, so the slowed
delayed selects are the likely cause. That was not simulated apart.

The p-type devices of S1 now sit in a mirrored row over the n-type ones, so that gates and drains
of both meet in the channel between them, and each trunk is placed beside its own pins. The inner
nets of S1 now carry 8 to 21 fF (selpd 18.0 fF, selnd 18.1 fF). The same conversion gives code 54,
no ERR and 15.556 us, against code 48 and 14.681 us on the schematic (the same command with
``--schematic``). The layout also went from 80347 um2 to 34699 um2, with R and the two poly
resistors of the OTA laid on their side and the OTA's output sink in two rows.

MIM bottom plates joined in metal 3
-----------------------------------

The first layout joined the bottom plates of the two Miller capacitors with a metal 3 bridge across
the gap between them. KLayout's deck read the bridge as metal 3 beside a bottom plate (capm.2b_a,
1.2 um) and Magic as unrelated metal 3 near a MIM (capm.11, 1.34 um). Each bottom plate now reaches
the SOUT track through its own strip in metal 4, and the routing keeps 1.5 um from the plates.

Stubs of one net too close to each other
----------------------------------------

Two stubs of the same net that ran side by side, one from each row of a channel, passed the router's
check, which allowed any distance within one net. Their metal 2 came 0.03 um apart (m2.2), and where
they overlapped their via2 cuts came too close (via2.2). Stubs of one net now either overlap and share
one via2, or keep the spacing of unrelated stubs.

Tap rings and short tracks
--------------------------

The local interconnect of the tap rings covered the contacts by 0.06 um on their long sides, under the
0.08 um that li.5 asks on two adjacent edges, at 44 places. The band is now 0.34 um wide. A track whose
only stub sat at its own trunk was a 0.42 um square of metal 3, below the least area of 0.24 um2
(m3.6); every track is now at least 0.62 um long.

Magic script pitfalls
---------------------

A Tcl procedure named ``snap`` replaced Magic's own command of that name, which the kit's generators
call, and the script stopped at the first device. ``save build/layout/NAME`` renamed each cell to its
path, so the GDS had no cell ``cdc_intcore``, and ``load`` of a new cell read the file left by the
previous run from the search path. The script now works inside build/layout, which it empties first,
and its own procedures have names that Magic does not use.

Fine autozero pulses lost in S1 at ss_cold on the extracted core
----------------------------------------------------------------

After the second core layout, the longest conversion at ss_cold on the extracted core (``signoff sim
signoff/impcdc.toml conversion --corner ss_cold``) ended with ERR after 5.04 us and code -256, where
the same run with ``--schematic`` gave code -222 and 21.2 us. The coarse phase and the back-off ran
normally, but in the fine phase SOUT stayed 6.3 mV below VCM and drifted further down until the phase
timed out, so the VREFN pulses never reached R. A scratch deck of S1 alone at ss_cold, driven by a
SELN pulse with 0.2 ns edges, showed why. S1 closes VREFN only after its delayed select (two
inverters, the second with l=1), a NAND and an inverter, and on the extracted nets these stages took
2.43, 1.03 and 0.59 ns against 0.69, 0.20 and 0.10 ns on the schematic. A 3 ns pulse then gave no
VREFN enable at all, and a 4 ns pulse 0.60 ns, where the schematic gave 2.35 ns from 3 ns. The
minimum-width gates had been sized against 1 fF wire estimates, and the extracted wiring of S1's
inner nets is 5 to 15 fF.

The gates of S1's delay and enable logic are now about twice as strong: the delaying inverters
w=0.84/1.68 at l=0.5 in place of w=0.42/0.84 at l=1, the NANDs at w=1.68, and the last inverters
and the VCM path's NOR pull-downs at w=0.84/1.68. In the same scratch deck on the re-extracted core a
3 ns pulse gives 1.98 ns of VREFN enable (2.82 ns on the schematic), and break-before-make holds on
both edges with at least 0.82 ns between the VCM gate opening and the VREFN gate closing (0.32 ns on
the schematic). The reference gates themselves are unchanged.

Trim extrapolated to Kx = -0.5
------------------------------

The first trim read Kx = 0 and +0.5 and set the gain between them, so errors e0 and e5 at those
states became 2 e0 - e5 at Kx = -0.5. On an ideal converter with 10.18 counts of latency it left
+1.42 LSB there (``tests/test_trim.py``). The trim now reads Kx = -0.5 and +0.5, at TRIM_GAIN 0, 2,
188 and 190 with TRIM_OFFSET 40. In the transfer bench at tt, before the OTA changes of the
following sections and with the wire-load estimates of the core already removed (``signoff sim
signoff/impcdc.toml transfer --corner tt``, schematic), the readings ran from -139 to +178, well
clear of saturation, the trim chose TRIM_GAIN 154 and TRIM_OFFSET 27, and the codes were -128, +1
and +129 at Kx = -0.5, 0 and +0.5, with a bend of -0.70 LSB. Each reading at Kx = -0.5 takes about
a third longer than one at Kx = 0 because of its longer T2.

Bend of the trimmed transfer at Kx = -0.5
-----------------------------------------

The bend is the second difference f(-0.5) + f(+0.5) - 2 f(0) of the fractional codes, read from
SOUT's crossing of VCM, at fixed trim codes (TRIM_GAIN 156, TRIM_OFFSET 27, Cg = 1 pF). The bend
bench runs those three conversions and splits each T2 into three parts, in half clocks:

========== ===========================================================================
Part       Reading
========== ===========================================================================
ramp       SOUT's level at the start of T2 over the slope fitted to the last microsecond
           before the crossing
lag        the rest of the time from the start of T2 to the crossing
trip       from the crossing to the zero crossing of the preamp's differential output
========== ===========================================================================

A longer T2 lowers the code, so each part enters the code's bend with its sign turned. The
fractional code holds no comparator delay, and the bench prints the bend with the preamp's delay
added as ``trip_code_bend``. With the core's wire-load capacitors taken out, the first cut reads
-123.53, 5.46 and 133.79 at Kx = -0.5, 0 and +0.5, a bend of -0.668 LSB: ramp +0.424, lag -1.091
and trip -0.052 (``signoff sim signoff/impcdc.toml bend --corner tt``, schematic).

The lag of a ramp through the loop is the loop's velocity error 1/(F ωu), whatever the poles and
zero above the crossover. At tt, ωu = gm1/Cc = 185 uS / 3.6 pF = 51 Mrad/s (gm and the 0.74 pF gate
capacitance of XM1 from an operating point of the ramp_lag deck, a scratch run). With S2 open,
F = C1 C2 / (C1 C2 + Cg C2 + Csvg (C1 + C2 + Cg)), where Csvg is about 1.37 pF (the 1 pF pad and
half the pair's gate capacitance). F is then 0.417, 0.508 and 0.475, and the lag 2.99, 2.45 and
2.62 half clocks, a bend of -0.71 LSB in the code. Of this, Cg gives 0.17, the SVG pad 0.35, the
OTA's input 0.13, and the pad and Cg together 0.06. SVG's offset during each ramp (slope/ωu, 1.3 mV
at the ends in T2) takes current from R in T1 and in T2 alike. Both parts scale with the swing and
nearly cancel, which leaves -0.07 LSB. The preamp's delay is 5.30 to 5.39 half clocks at the three
points, a bend of -0.05 LSB, so the comparator's trip delay is not a cause and its path stays as it
is. The estimate of -0.78 LSB agrees with the ramp_lag bench, which runs the core alone through T1
and T2 and gives a core bend of -0.85 LSB (``signoff sim signoff/impcdc.toml ramp_lag --corner tt``,
schematic). The +0.18 LSB between the core and the conversions comes with the autozero and the
comparator, which the core bench leaves out, and was not split further. In scratch copies of the
ramp_lag deck the core bend went to -0.41 LSB with half the Miller capacitor and to -0.45 LSB
without the SVG pad, so the bend scales as 1/ωu, and a faster OTA is the lever that this block has.

Both ωu and the crossover with S2 closed at Kx = +0.5 (F near 0.8) rise together, so the phase
margin sets how far ωu can go. Screening runs (scratch copies of the stability and ramp_lag decks,
tt unless ff_hot is named) gave:

==================================================== ========= ============== ==============
Change                                               Core bend Phase margin   At ff_hot
==================================================== ========= ============== ==============
first cut                                            -0.85     74.0           68.3
Cc 1.8 pF                                            -0.41     45.4
tail 30 uA, second stage 55 uA                       not run   56.9
as above, RZ l=30                                    -0.57     69.5           64.1
as above, RZ l=36                                    not run   65.0           58.1
as above, Cc 2.7 pF                                  -0.42     58.5
as above, Cc 1.8 pF, RZ l=10 to 30                   -0.26     19.4 to 41.4
tail 35 uA, second stage 65 uA, RZ l=26              -0.49     67.9           62.6
==================================================== ========= ============== ==============

A longer nulling resistor flattens the gain above its zero and pushes the crossover out, so each
current has its best RZ, while the core bend does not depend on RZ (-0.570 LSB at l=20 and
l=30, -0.566 at l=60). A smaller Miller capacitor could not be held at 60 degrees without a
faster second stage, whose XM6 is sized for the offset. The change kept is the row with RZ l=30:
the tail from 20 to 30 uA (XMT m=24), the second stage from 35 to 55 uA (XM7 m=44), still four
times each side of the pair so that D2 sits at D1, and RZ from about 13 to 10 kOhm (l=30).

Each attempt was judged on the bend bench (``signoff sim signoff/impcdc.toml bend --corner X``, with
``--at temp=T --at vdd=V`` where named, schematic). Figures are the bend of the fractional codes in
LSB, with the bend that includes the preamp's delay (``trip_code_bend``) in parentheses:

================================================= =============== ================= ================ =============== ===============
Netlist                                           tt              tt, -40 C, 1.62 V tt, 85 C, 1.98 V ss_cold         ff_hot
================================================= =============== ================= ================ =============== ===============
first cut                                         -0.668 (-0.719) not run           not run          not run         not run
1: tail 30 uA, second stage 55 uA, RZ l=30 (kept) -0.302 (-0.392) -0.365 (-0.424)   -0.567 (-0.569)  -0.764 (-0.749) -0.236 (-0.285)
2: tail 35 uA, second stage 65 uA, RZ l=26        -0.535 (-0.312) not run           not run          -0.718 (-0.436) not run
================================================= =============== ================= ================ =============== ===============

The integer codes of attempt 1 at tt are -128, +1 and +129. The conversions scatter about the core
bench by -0.05 to +0.27 LSB (conversion bend less the ramp_lag bend of the same netlist and corner:
+0.18 for the first cut and +0.27, +0.03 and +0.18 for attempt 1 at tt, ss_cold and ff_hot, -0.05
and -0.04 for attempt 2 at tt and ss_cold), so attempt 2, with a core bend 0.08 LSB smaller than
attempt 1 at tt, read worse there. It spent 15 uA and 1.5 degrees of the margin at ff_hot for
0.05 LSB at ss_cold and was not kept.

Attempt 1 holds the other rows (the stability, ota_headroom, noise and current benches, each run
as ``signoff sim signoff/impcdc.toml BENCH --corner X``, schematic):

==================================== ======== ======== ========
Row                                  tt       ss_cold  ff_hot
==================================== ======== ======== ========
phase_margin (deg)                   69.5     80.1     64.1
ota_headroom (mV)                    210.5    151.1    247.4
ota_gain (dB)                        94.7     96.0     87.9
ota_psrr (dB)                        107.2    104.1    103.5
noise (LSB)                          0.192    0.162    0.246
supply_current (uA)                  195.8
==================================== ======== ======== ========

The headroom at tt, -40 C and 1.62 V is 156.2 mV. The OTA's follower offset is 12.8, -1.3 and
41.2 uV at tt, ss_cold and ff_hot (ota_headroom bench), so at ff_hot it is now just above the 40 uV
that the comment at XM6 gives. The supply current is 148.8 uA analog and 46.8 uA logic (current bench).

The bend is not met at ss_cold, nor at tt with 85 C and 1.98 V, where the lag part alone is -0.895
LSB. There the ramp_lag bench gives a core bend of -0.572 LSB, as at 27 C, and the stability bench
69.6 degrees (``--corner tt --at temp=85 --at vdd=1.98``), so the conversions sit on the core bend
there, while at 27 C they read 0.27 LSB above it. The figure at tt therefore rests partly on that
scatter, and the OTA's own share at typical devices is -0.57 LSB. At ss_cold the bias gives each
side of the pair 9.55 uA against 14.0 uA at tt and 19.8 uA at ff_hot, gm1 is 227 uS against 265 and
310 uS, and the Miller capacitor is at its high corner (operating points of the ramp_lag deck,
scratch runs), so ωu is lowest at ss_cold and highest at ff_hot. The ramp_lag bench gives a core
bend of -0.79, -0.57 and -0.42 LSB at ss_cold, tt and ff_hot. Since ff_hot sets the phase margin and
ss_cold the bend, the tail, the second stage, Cc and RZ cannot meet both. Reaching 0.5 LSB at
ss_cold needs about 1.6 times its ωu with ff_hot held at 60 degrees, which takes a bias current that
holds up at ss_cold (cdc_bias), less capacitance at SVG, or a faster second stage (XM6) that allows
a smaller Cc. In one scratch run of the ramp_lag and stability decks on attempt 2's currents with
the input pair at w=30 l=1.5 (a quarter of its gate area), the core bend at ss_cold went from -0.68
to -0.57 LSB and the phase margin at ff_hot from 62.6 to 66.7 degrees, at the cost of the pair's
matching, which holds the offset drift. That pair is not part of this change. No third attempt was
made, because the screening above leaves no setting of these four parts that gains more than 0.1 LSB
at ss_cold within the phase margin at ff_hot and the supply current.

Noise bench on the schematic core
---------------------------------

At the crossings (``make crossings``, which runs every bench with ``--schematic``) the noise bench
stopped at all four with "the extracted cdc_intcore has no segment of R". Once the core was drawn,
the bench looked for R's segments by their width in the extracted netlist, and the schematic core
holds R as one instance of cdc_rint instead. The bench now takes that instance where the core has
one. It then gave 0.167 to 0.247 LSB at the four crossings and still 0.199 LSB on the extracted core at
tt (``signoff sim signoff/impcdc.toml noise --corner tt``).

Crossings
---------

``make crossings`` runs the block benches and a trimmed conversion at Kx = -0.5 and +0.5 at four
crossings of the ranges, on the schematic, and writes doc/crossings.txt. Every run finished and every
row that applies there was met. The trimmed conversions read within 1 LSB but at ff devices with res
and cap high, 85 C and 1.98 V, where both Kx = -0.5 and +0.5 read 2 LSB high, at the edge of the
specification's limit (trimmed at 27 C and 1.8 V in that process, TRIM_GAIN 152, TRIM_OFFSET 27).
No crossing is a row of its own yet.

S2's pmos wells and a supply-dependent plate charge
---------------------------------------------------

The first runs of the model bench showed the code after trim moving by about 2.4 LSB between
1.62 V and 1.98 V at one temperature, which the trim at 1.8 V cannot remove. Block runs of S2 alone
with SVG and SCP held at 0.9 V (S2 opening with 0.5 ns edges, tt) put 4.16 fC on each node at
1.62 V and 5.97 fC at 1.98 V, 5 fC per volt, against an LSB of about 0.74 mV on the 1.9 pF of C1
and C2 in series. The two pmos gates of the T-switch had their wells tied to the outer nodes (SVG
and SCP) to avoid body effect, so each well took its gate's full swing and passed it to a plate
node. With both wells on VDDA the same run gave 0.77 and 0.47 fC. The body effect raises S2's
on-resistance at ss_cold from 10.9 to 16.9 kOhm (switches bench, schematic), and the core's phase
margin at ss_cold went from 72.1 to 70.8 degrees (``signoff run signoff/cdc_intcore.toml``,
extracted). With the later layout and S4's dummy (below), the model bench on a copy with the wells
back on the plates gave errors after trim up to 2.06 LSB at ss_cold, at the edge of the limit, so
this slip is not the planted fault of the model.

Those first model runs also carried two faults of the model itself, found when the model was held
against the transistors. The switches deck read the charge and the leakage of each held node with
the wrong sign, and it missed the charge that S4's steer leaves on R's summing end and on R, since
that node was not held. The charge at the change from T1 to T2 is now taken from the extracted core
itself (the transition deck of impcdc/blocks.py, the step of SOUT at two sensor states), and the
core's N2 from the ramp_lag bench (397.00, 268.08 and 139.73 half clocks at Kx = -0.5, 0 and +0.5,
tt) then lay within 1.2 half clocks of the model's.

S4's control beside R's summing end
-----------------------------------

The transition deck gave a step of SOUT of 4.7 mV at Kx = 0 at tt, 10.7 fC on the summing node,
growing from 8.4 fC at 1.62 V to 11.0 fC at 1.98 V at -40 C. The schematic core gave almost none of
it at S4's steer. In the extracted core, s4_tscp, the inverted control of S4, ran on a track beside
rsum with 6.5 fF between them, so its falling edge put about 12 fC on R's summing end at every
steer. The layout script's track order now places s2_enb, s3_enb and s4_tscp with the other
controls and rsum with the plate nets, shielded by the supplies and VCM. The coupling fell to 2.4 fF,
against 1.85 fF from S4SVG, which rises at the same moment. The worst error after trim on the model
at tt went from -2.19 to -1.59 LSB (85 C, 1.62 V, Kx = -0.5), and over the three corners it is now
-1.84 LSB at ff_hot, 85 C, 1.62 V (``signoff sim signoff/impcdc.toml model --corner C``, extracted
core). These model figures, and the ramp_lag comparison above, were made while the switches deck
still read T2's leakage before the step on SCP had settled (0.43 nA instead of about 1 pA, see the
section on the model against the transistors). DRC and LVS still pass and the core's phase margin is 70.8 degrees at ss_cold.

The charge left on the summing node at the change from T1 to T2 still fell with the supply, from
-3.5 fC at 1.62 V to -6.1 fC at 1.98 V at 85 C (transition deck, extracted, tt), and in one of 160
model trims of the mismatch bench the error at Kx = -0.5 at 85 C and 1.62 V reached -2.06 LSB.
Steps of the transition deck with S2's opening and S4's steer 0.8 us apart put about 0.9 mV of that
change at S2's opening, and the rest at the steer. A dummy nfet on SVG (w=2, l=0.42, both ends on
SVG) now takes its gate from TOSVG in cdc_steersw. Its channel, drawn from SVG as the steer's
control rises, grows with the supply by about Cox W L. The charge then read +1.22 fC at 1.62 V and
+1.56 fC at 1.98 V at 85 C, and the model's worst error after trim at tt fell to 1.0 LSB (-40 C,
1.62 V). DRC and LVS pass with the dummy in the layout, and the core's phase margin is 70.8 degrees
at ss_cold.
The planted fault of the model is a slip in this dummy: its length typed as 4.2 um instead of 0.42 um
in the schematic and in the layout script (tests/faults/dummy_length_typo.patch). On a copy with that
patch the model bench at tt gave errors after trim from -10.3 to +9.0 LSB.

Residual offset after the trim
------------------------------

The first run of the mismatch bench (``signoff sim signoff/impcdc.toml mismatch --corner tt
--samples 20``, model on the extracted core, 8 readings a trim) left a residual offset of up to
0.97 LSB, 4 of 40 trims past 0.75 LSB, every one of them positive. Two causes add. The trim reads
Kx = -0.5 and +0.5 only, so it cannot see the transfer's bow, and the code at Kx = 0 lies about
0.3 LSB above the line through the two states (half the bend of -0.6 LSB on the model and -0.73 LSB
on the transistors' transfer bench). The readings also carry the comparator's and integrator's noise,
0.13 and 0.15 LSB rms on the model, with a whole-count quantization on top.

The search now aims the code at Kx = 0 at 0.3 LSB above that line (BOW in impcdc/trim.py), and each
reading is repeated 8 times on silicon and on the model (REPEATS in impcdc/production.py).
Transistor runs are noiseless, and eight equal readings give the same fit as one, so each is
simulated once. Replayed on the block parameters of the same 20 samples, the worst residual offset
was 0.92 LSB with neither change, 0.69 LSB with the repeats alone and 0.48 LSB with both, while the
worst error at Kx = -0.5 at the supply and temperature extremes went from 1.34 to 1.31 LSB.
After the charge fixes below, the second difference of the trimmed transfer at tt read -0.46 LSB on
the model and -0.28 LSB on the transistors (CI run on fa1112a, transfer bench), so a bow of 0.3 LSB
is now somewhat more than half of either. The bow was not reset. In that run the residual offset
was 0.297 LSB at worst over the 20 samples.

Model against the transistors
-----------------------------

The agreement bench compares the model's fractional code at Kx = +0.25 (default trim codes, Cg = 0)
with one transistor conversion at tt on the extracted core. Each attempt below names what changed in
the model. The row (within 1 LSB) is not met yet.

#. -0.25 LSB (transistors 61.21, model 60.96, before S2's wells moved). The model then read the
   switches' charge and leakage with the wrong sign, and had no charge from S4's steer on R's
   summing end. The two faults happened to cancel here, and the states at Kx = -0.5, 0 and +0.5
   disagreed by up to 0.86 LSB.
#. -0.72 LSB with the charge at the change from T1 to T2 taken from the core's own step (transition
   deck) and the signs mended, after the well change (transistors 64.93, model 64.22).
#. -1.15 LSB once the leakage was read after the step on SCP had settled (about 1 pA instead of
   0.43 nA), on the current core with S4's dummy (transistors 57.43, model 56.28).
#. -1.05 LSB with the integrator's lag, at C1 as feedback, in the fine autozero's loop.

Laid against the transistor waveform of that conversion, the model's T1 current (99.45 nA against
99.36 nA from the slope of SOUT), the fine autozero's step (60.9 uV against 61.5 uV a half clock) and
the T2 slope (50.12 against 50.20 mV/us) agree within 0.6%. What is left lies in the level at which
T2's ramp starts, 0.7 mV lower on the model. The fine autozero ends about 0.4 mV lower on the model,
and R's delay, the integrator's lag and the charge of S2 and S4 together start T2 about 0.3 mV lower.
Neither has been traced to a block run yet.

The transfer's bend after the charge fixes
------------------------------------------

A charge Q left on SVG at the change from T1 to T2 moves SOUT by -Q/Cf, with Cf = C1·C2/(C1 + C2 + Cg),
which is smallest at both ends of the range. Such a charge therefore bends the transfer as well as
shifting it. With S2's wells on VDDA, S4's inverted control moved off R's summing end and the dummy
on SVG, the charge at 27 C and 1.8 V went from -10.7 fC to +1.1 fC, and the transfer bench at tt
on the extracted core gave a bend of -0.282 LSB (``signoff sim signoff/impcdc.toml transfer --corner
tt``, fractional codes -121.84, 5.89 and 133.34), against -0.725 LSB in the last CI run before these
changes. The row transfer_bend is met there. The OTA's own lag, which the three attempts of the
section on the bend worked on, is unchanged.

Bias layout
-----------

The bias is drawn by ``layout/cdc_bias.tcl`` from the kit's generators, with one finger for every
unit. The multiplier's nmos units stand in one row inside a substrate ring: XM1 in the middle, two
units of XM2 on each side of it and a tied dummy at each end, so that XM1 and XM2 share one
centroid. XR1 lies under that row in the same ring, between two dummy segments of the same generator
call whose ends are tied to VSSA. The pmos row above it is flipped, so that its gates and drains face
the nmos row, and holds XM3 and XM4 in the middle, XM5 and XM6 outside them and a tied dummy at each
end, inside one well ring. The gates of each row are joined in metal 1 from pad to pad and to the
drain of the row's diode (XM1 for NG, XM4 for PG), so that each mirror gate leaves its row through
one stub. The tracks of NG, PG, IOTA and IPRE run in metal 3 between the rows. The start-up devices
stand at the right end: XMS3 and XMS2 beside the nmos row, and XMS1 on the source bar of the pmos
row. KICK has a short track of its own there and a metal 4 column up to XMS1, so that it never runs
beside NG or PG along the rows. The four ports are labelled in metal 3 at the left edge.

``signoff run signoff/cdc_bias.toml`` (extracted) ends with SIGNOFF PASS:

======================================  ======================================================
Figure                                  Value
======================================  ======================================================
Area                                    2118.3 um2 (65.51 um by 32.21 um)
Extracted wiring                        192.0 fF, of which 108.6 fF lie between VDDA and VSSA
NG and PG in all                        27.9 fF and 38.6 fF, 9.4 fF of it between them
KICK to NG and to PG                    0.91 fF and 0.31 fF
IPRE and IOTA to PG                     4.64 fF and 1.49 fF
LVS                                     10 devices and 4 ports
MOS instances in the extracted netlist  16 (12 units and 4 dummies), with 3 resistor segments
======================================  ======================================================

Most of the coupling between NG and PG lies inside the units, where each drain bar runs over its
own gate's contact bar. The schematic's wire estimates of 5 fF on NG and PG were removed.

The bench figures below are given as extracted and schematic, from ``signoff run
signoff/cdc_bias.toml`` and ``signoff sim signoff/impcdc.toml startup ota_headroom --corner C``
with and without ``--schematic``:

=======================  ==============  ==============  ==============
Figure                   tt              ss_cold         ff_hot
=======================  ==============  ==============  ==============
startup_us               0, 0            0, 0            0, 0
startup_fast_us          0.514, 0.491    0.594, 0.551    0.468, 0.451
iota_ua                  5.164, 5.164    3.562, 3.562    7.264, 7.264
ota_headroom, mV         210.44, 210.44  151.11, 151.11  247.40, 247.40
=======================  ==============  ==============  ==============

At tt, -40 C and 1.62 V the OTA headroom is 156.14 mV on both netlists. The start-up figure is 0 us
because on the slow ramp the reference current is within 10% of its final value before the supply
reaches 95% (60.9 us at tt). The extracted units have the schematic's junction areas and the wiring
adds only capacitance, so the operating points agree exactly and only the fast ramp moves, by 0.02
to 0.04 us. On the extracted bias the stability, preamp headroom and comparator benches at tt gave
75.3 degrees, 202.5 mV and a trip of 4.55 mV and -4.86 mV (``signoff sim signoff/impcdc.toml
BENCH --corner tt``). In 20 mismatch seeds at tt the OTA's offset drift was at most 25.1 uV and the
coarse autozero needed at most 10.7 clocks (``ota_offset`` and ``autozero_reach`` with ``--samples
20``, extracted). The extracted bias draws its mismatch in another device order, so each seed is a
different die from the one in the sections above.

These failures were met on the way:

#. KLayout (m1.2) and Magic (met1.2) found metal 1 too close at XM1's diode join. The join from the
   gate pad to the drain bar was drawn at the pad's height, 0.095 um above the top of the source
   strip. It now starts 0.135 um below the pad's middle.
#. Both decks found too little metal 3 (m3.6, met3.6) where the metal 2 wires from XMS1 meet the
   metal 4 columns, because the stacked via2 and via3 leave only 0.18 um2 of it. Each stack now has
   a metal 3 pad of 0.42 um by 0.62 um.
#. The first whole run of the bias's configuration failed its lock check, because the lock compares
   every locked file and the comparator's limits had no copy in the project. An unchanged copy was
   added.
#. Once the bias was handed over as a drawn cell, the ota_headroom bench stopped in both of its runs
   with "no such device or model name m.xg900.xbias.xm5" (``signoff sim signoff/impcdc.toml
   ota_headroom --corner tt``, extracted). It printed the headroom of XM5 by device name, and the
   extraction renumbers devices. It now prints XM5's source-drain voltage from its nodes
   (``vsd_bias_out_mv``, 1193 mV at tt), which no row uses. The start-up bench reads KICK by name and
   needs no change, because the extracted bias is flat and keeps the schematic's net names.


Hand-placed core layout
-----------------------

The core is now drawn by a short script that names where each device and matched group goes and
draws each route from those coordinates, with the shared procedures of layout/devices.tcl. The
sinks lie along the bottom with XM7 under the Miller capacitor, and XM6 sits over the capacitor at
the left end of the mirror's row, so that the compensation stays beside the second stage. The input
pair and the mirror are each laid ABBA between dummies, with the pair's row under the mirror's and
the cascodes in a ring of their own between them. R and its end dummies lie on their own tap ring
along the top, mirrored so that both ends face S2 to S4 at the right. S1 sits beside the pair,
inside its own rings and away from R. Every port is labelled in m3 at the right edge.

S2 to S4 form one row whose gates face a channel of controls below it, while both switched ends of
every gate rise to the plate nets above it, the drain carried in m2 across its own device. R's
summing end reaches that channel straight from R, and SVG, VCM and SOUT rise from the OTA's channel
beside the cascodes. No control runs beside a plate net. In S1 a source that is not a supply is
carried across its device in the same way, so that the logic of S1 needs only one channel, whose
tracks are ordered so that no two pins of a column collide.

The schematic now shows the units that are drawn, with each device's total W and L unchanged. The
sinks are units of w=40 l=8 (XMB one, XMT six, XM7 eleven, XM8 one of w=20), the input pair two
fingers of w=30 a side, the cascodes two of w=20, the mirror two of w=36 and XM6 two of w=24.

=================================== ================ ================
Figure                              First layout     This layout
=================================== ================ ================
MOS instances, extracted            168              99
Wiring, extracted                   1,907 fF         1,719 fF
Area                                52,897 um2       29,152 um2
core_phase_margin, worst, extracted 70.8 deg         71.0 deg
=================================== ================ ================

The instances were counted in the netlist of ``signoff extract signoff/cdc_intcore.toml``, and the
other figures come from ``signoff run signoff/cdc_intcore.toml``, for the first layout on a copy of
its own commit. This layout passes DRC, LVS, extraction, the phase margin row and the planted LVS
fault there. Its phase margin is at least 75.5, 71.0 and 74.6 degrees at tt, ss_cold and ff_hot
(``signoff sim signoff/cdc_intcore.toml stability --corner C``, extracted). On a copy with the
planted fault that bypasses the Miller resistor, the same bench at tt gives 25.5 degrees. The model
bench at tt gives errors after trim from -1 to +1.25 LSB, and from -10 to +9.09 LSB on a copy with
the planted fault in S4's dummy (``signoff sim signoff/impcdc.toml model --corner tt``, extracted
core). The demo conversion at tt gives code 51, fractional code 56.849, 14.056 us and ERR low
(``signoff sim signoff/impcdc.toml demo --corner tt --samples 0``, extracted core).

The coupling capacitors between the switch controls and the plate nets, in fF, read from the
netlist of ``signoff extract signoff/cdc_intcore.toml`` on both layouts, are below. No control of
S1 couples to any of these nets.

========== ============= ============= ============= ============= ============= =============
Control    rsum, first   rsum, now     SVG, first    SVG, now      SCP, first    SCP, now
========== ============= ============= ============= ============= ============= =============
S2ON       0.144         0.000         0.251         0.132         0.081         0.064
s2_enb     0.156         0.000         0.354         0.220         0.148         0.126
S3ON       0.106         0.006         0.143         0.106         0.113         0.067
s3_enb     0.120         0.038         0.152         0.090         0.233         0.150
S4SVG      2.059         0.618         1.067         0.514         0.163         0.132
s4_tscp    2.382         0.466         0.260         0.160         0.119         0.116
========== ============= ============= ============= ============= ============= =============

These failures were met on the way.

Straps to the wrong ring edge
  S1's p row has cells of 2 um beside a gate of 13 um, and a strap that went to the nearer edge of
  the ring ran from the short cells' sources down across their gates, which shorted VDDA to the
  controls (LVS). Each row now names the side of its supply.

Cuts lost at half-grid centres
  XM6's drain stayed open (LVS) although its stub reached the SOUT track. The drain's centre lay at
  4.2075 um, the via's edges rounded apart to a cut below 0.28 um, and Magic wrote no cut. Every
  via centre is now put on the 5 nm grid before the via is drawn.

Tall units far from a tap
  With units of 40, 30 and 36 um, Magic's rules flagged source and drain strips more than 15 um
  from any tap (LU.2, LU.3). The sinks are now drawn in cells of at most three units with tap
  strips between them, and the pair's and the mirror's units have a tap strip between each two.
  The strips widened the core from 172 to 185 um.

Narrow spacing at wide straps
  Straps from the sources of short cells (XM6, XM9, XM10) up to a ring that is set by the mirror's
  height made m1 wider than 3 um, which needs 0.28 um of space (m1.3). Straps are now at most 2 um
  wide. RF had been placed 0.4 um from the sinks' ring, under the 0.48 um of poly.9, and is now
  0.6 um from it.

Plate nets beside spare gate pads
  In the first order of S2 to S4, the couplings from s4_tscp to SVG and SCP, and from S2ON and
  s2_enb to SCP, were above those of the first layout (0.415, 0.207, 0.119 and 0.209 fF). The
  drains of S4 lay beside their gate bars, so rsum, whose couplings had the most room, now takes
  the drain of each of S4's gates. Every source on a plate net faces the spare gate pad of its left
  neighbour, so the order of the row was chosen for the neighbour's control, and each source on SCP
  gets 1.2 um more space.

A stale GDS after a script error
  Magic exits 0 after a script error, and the script now writes the GDS beside the folder that it
  empties, so a failed run left the previous GDS in place and the make target passed. The layout
  rule now removes the GDS before it runs Magic.


Comparator layout
-----------------

The comparator is drawn by layout/cdc_comp.tcl (``make layout``) with its clock side along the bottom
edge and its inputs along the top. From the bottom up lie the doubler's two delay resistors with their
capacitors, the doubler's n and p rows, the latch's rows, a VSSA track, the preamp's loads, the row of
sinks, and a band that holds the bandwidth capacitor, the input pair in its own well on TAIL, the tail
mirror, the followers and the two input filters. CLK, EN, PULSE and CMP leave at the bottom edge, INP,
INN and IBIAS at the top edge, and VDDA and VSSA run as trunks along the left edge. Every port is
reached on metal 4 and labelled on a metal 3 pad of 0.42 by 0.6 um at the edge, the layer of the
core's and the bias's ports; the first drawing labelled them on metal 4, and a 0.42 um square of
metal 3 broke its least area (``signoff run signoff/cdc_comp.toml``, DRC). The pads added 0.6 fF of
wiring (824.3 to 824.9 fF), and the demo conversion at tt went from code 52 and fractional code
59.813 to 53 and 59.886 (``make datasheet-plots``, extracted blocks). PULSE never enters the latch, because the latch's clock inverter sits in the
doubler's rows, and the preamp outputs reach the latch's input gates from above, on the far side of its
p row and well strip, so the latch's clock and the doubler's nodes stay below that supply.

==================  ==================================================================================
Devices             Arrangement
==================  ==================================================================================
XMFP, XMFN          two units of w=20 each, ABBA, a tied dummy at each end
XMPP, XMPN          two units of w=30 each, ABBA, a tied dummy at each end, in a well tied to TAIL
sinks and bleeds    31 units of w=1 l=4 on one gate track, mirrored about the middle reference unit,
                    the bleeds innermost, a tied dummy at each end
XMT, XMRP           eight units of w=4 l=4, the reference unit among them
XRP, XRN            side by side, a dummy on each side
input filters       resistor over its capacitor, placed alike on either side of the followers
latch               columns mirrored about the tail XMT, each half of the set-reset latch on its side
==================  ==================================================================================

The tail mirror was redrawn from units of w=2 to units of w=4 (XMRP one, XMT seven with mult=7), which
keeps its widths and its ratio and saves eight instances. The extracted block holds 114 MOS instances,
six of them tied dummies, where the schematic counts 112 by m. It measures 25,404 um2 with 824 fF of
wiring, and passes DRC in KLayout and Magic and LVS with 84 devices and 9 ports (``signoff run
signoff/cdc_comp.toml``, extracted). comparator_noise reads 0.135, 0.115 and 0.172 LSB at tt, ss_cold
and ff_hot there, against 0.149, 0.126 and 0.193 LSB on the schematic (``signoff sim
signoff/cdc_comp.toml noise --schematic`` at each corner). The extracted figure is lower because about
75 fF of wiring on each preamp output takes the preamp's bandwidth from 2.17 to 1.76 MHz (preamp noise
bench at tt, schematic and extracted). The noise bench cannot split the flat extracted comparator into
preamp, latch and doubler, so preamp_lsb holds all three and the bench says so. On the schematic the
latch and doubler read 0 LSB (``signoff sim signoff/impcdc.toml noise --corner tt`` before the
comparator was drawn), since the latch rests in reset and the doubler is stopped.

The comparator bench (``signoff sim signoff/impcdc.toml comparator --corner C``, extracted, and the
same with ``--schematic``) gives:

=================================  ===============  ===============  ===============
Figure, extracted and schematic    tt               ss_cold          ff_hot
=================================  ===============  ===============  ===============
trip point rising, mV              6.22, 4.55       6.30, 5.36       4.61, 2.18
trip point falling, mV             -4.96, -4.86     -5.82, -5.67     -1.79, -1.72
delay from the clock edge, ns      5.18, 2.19       8.19, 2.92       4.00, 1.55
pulse start, rising edge, ns       3.80, 1.67       5.52, 2.21       2.89, 1.30
pulse width, rising edge, ns       5.12, 3.08       7.06, 4.07       4.00, 2.41
pulse width, falling edge, ns      4.80, 3.01       5.97, 3.63       3.99, 2.50
current with the doubler on, uA    58.0, 40.2       43.8, 28.4       78.4, 56.7
=================================  ===============  ===============  ===============

One conversion at tt (``signoff sim signoff/impcdc.toml demo --corner tt --samples 0``) gives code 51,
fractional code 58.861 and 13.369 us with ERR low on the extracted core and comparator, against code 52,
57.424 and 14.588 us with the comparator's schematic (the same bench on the converter's configuration
before the comparator was drawn) and code 50, 55.874 and 14.025 us with ``--schematic``. The supply
current is 203.8 uA (``signoff sim signoff/impcdc.toml current --corner tt``, extracted). The preamp
headroom is 200.5 mV at tt and 156.3 mV at tt, -40 C and 1.62 V, the same as on the schematic
(``signoff sim signoff/impcdc.toml preamp_headroom --corner tt``).

The doubler's pulse is wider and later than on the schematic, and this is not fixed. The first layout
ran every doubler net in one channel of 20 tracks between rings and gave a width of 5.81 ns, a start of
4.80 ns and 64.3 uA at tt. Scratch copies of that run's deck with all of the doubler's wiring
capacitors removed gave back 3.08 ns and 1.69 ns, and 48.8 uA, the rest being the latch's wiring. The
delays are set by about 10 fF at each slow node through 80 and 155 kOhm, and the slow inverters (l of
0.5 and 1 um) drive their outputs weakly, so a few femtofarads move the pulse by a nanosecond. In the
same kind of scratch copy on a later layout, removing the 9.3 fF of LATE shortened the width by
1.25 ns and removing the 5.8 fF of SLOW2 by 1.0 ns. The layout now shares track levels between nets
that never share a column, replaces the rings of the doubler and latch by tap strips on their far
sides, places each slow inverter beside the gates it drives, and starts each delay resistor under the
gap beside its slow inverter, with its capacitor next to the resistor's end. That took the width to
5.12 ns and the current to 58.0 uA. What is left is mostly the crossing of the channel between the n
and p rows, which every inverter's input and output makes. A pulse near 3 ns on the drawn block needs
the delays retuned against the extracted netlist, which is a change to the circuit.

Other failures were met and fixed on the way:

#. LVS left the latch's XMRP unconnected, because the script's first table gave the tail mirror's
   reference unit the same name, and the second placement replaced the first one's record. Every name
   in the script is now unique.
#. KLayout's deck reported a VSSA via stack 0.8 um from a delay capacitor's bottom plate (capm.2b_a,
   1.2 um). The rule holds for any metal 3, of the plate's own net too, and Magic's rules did not
   report it. The stack now sits in the nearest gap of the n row that keeps 1.2 um.
#. With a wider spacing of the pair's units, the pair's well on TAIL came 0.96 um from the mirror's well
   on VDDA (nwell.2a, 1.27 um). The pair keeps 0.7 um between units.
#. The preamp headroom bench read each device's vds and vdsat by name, and an extracted block renumbers
   its devices. The bench now drives the comparator and reads vdsat from a replica of each signal-path
   device set to the terminal voltages of the device it copies. On the schematic the replicas agree with
   the devices' own readings within 0.25 mV (a scratch copy of the bench's deck). Its operating point
   also left the set-reset latch balanced with both sides conducting, which added 29 uA to the supply
   current that the bench prints, so a nodeset on CMP now starts it in reset.

Model decks at ngspice's default accuracy
-----------------------------------------

Three of the model's block decks read a charge that a switch leaves behind, and at ngspice's default
accuracy each read it wrongly. The transition deck, on the first core layout at Kx = +0.25, gave a
step of SOUT of -1.006 mV at the defaults, -0.355 mV at a reltol of 1e-4 with 1 ns steps, -0.395 mV
with 0.1 ns steps, and -0.432 mV and -0.433 mV with both (0.1 ns and reltol 1e-4, or 0.05 ns and
1e-5). The resistor deck's extra charge time of T1 read 7.24 ns in one run and 1.26 ns in another,
against 0.52 ns at 0.1 ns steps and a reltol of 1e-4 (scratch copies of the decks of the agreement
bench at tt). A deck of the front end without the logic, stepped at 4 ns at most, let the latch
decide at random: with SOUT 1.26 mV below the threshold the rising-edge evaluations read high
(``build/scratch`` decks, not kept). With 0.1 ns steps every decision followed its input.

The switching decks now run at a reltol of 1e-4 and 0.2 ns steps, which moves the transition step by
3% against 0.1 ns and halves its time, and the autozero deck at 0.1 ns steps. The converter's own
conversions are not affected in this way. When a circuit holds XSPICE event-driven instances,
ngspice's truncation error does not set its steps (a trtol of 1, 7 or 50 gave exactly the same time
points), and the breakpoints of the clock's edges and of every event keep the steps near 1 ps just
after each edge. One conversion at tt on the first core layout gave a fractional code of 57.425 at
the converter's settings, 57.414 with 0.5 ns steps and 57.420 at a reltol of 1e-4.

Model against the transistors, continued
----------------------------------------

#. -1.05 LSB with every model deck on the whole core: R's delay, T1's charge and the leakage read
   inside the core, the OTA's gain read in the core, the common plate's own capacitance (19.5 fF)
   measured apart from SVG's, and T2's feedback factor with Cg and both node capacitances
   (agreement bench at tt on the first core layout, transistors 57.43, model 56.38).
#. -0.33 LSB once the switching decks ran at the accuracy above and the autozero deck measured the
   comparator on the fine staircase (transistors 57.42, model 57.09). In the same setting a deck of
   the front end with the logic's pins driven from the bench, run through the fine autozero, T1 and
   T2 as the logic had run them, gave a fractional code of 57.38, and without the comparator running
   in T2 57.32, so the comparator's kickback in T2 moves the code by 0.06 LSB. That deck's SOUT
   after the fine autozero settled 0.88 mV above VCM, against 0.72 mV in the model of that time.
#. +0.10 LSB on the redrawn core with the comparator and bias drawn, once the comparator's
   threshold on the staircase counted in T2 as well (CI run on 10ad459: transistors 59.813, model
   59.913), and -0.575, -0.391 and -0.027 LSB at the transfer bench's three points. With the
   comparator's port pads of the next commit (0.6 fF more wiring), the CI run on c32b4fb gave
   +0.026 LSB (transistors 59.886, model 59.912) and -0.845, -0.489 and -0.171 LSB: the
   transistors' fractional codes moved by up to 0.27 LSB and the model's by 0.003 LSB. Both
   agreement rows are met; the half-LSB aim is met at Kx = +0.25, 0 and +0.5 and missed at
   Kx = -0.5. The model's code falls below the transistors' as Kx falls, that is as T2 lengthens, which
   suggests a term of T2's slope more than a fixed latency; this was not traced further, and no
   further attempt was made. That a fraction of a femtofarad at the comparator's ports moves a
   transistor conversion by a quarter of an LSB was not traced either; the fine autozero ends on a
   staircase of steps that are themselves a fraction of an LSB, and which step it ends on can
   change with such a load.

The autozero deck runs the front end through the fine autozero from 1 mV below the comparator's
threshold, with FINE held high, and reads how long after SOUT's staircase crosses the threshold the
first evaluation reads high, and the charge of one pulse. At tt and 27 C that latency was 66.5 ns.
At 1.98 V it came out at -4.5 ns (-40 C) and -50.9 ns (85 C): there the comparator reads high before
SOUT reaches its static threshold, and its decisions near the threshold alternate between the
evaluations after rising and falling clock edges. A threshold shifted on a slow ramp acts in T2 as
well, so the model now takes the shift beyond the preamp's lag as part of the comparator's threshold
in both phases. Before that, the model bench at tt gave errors after trim down to -1.97 LSB, all of
the worst at 1.98 V, and afterwards -0.66 to +0.34 LSB (``signoff sim signoff/impcdc.toml model
--corner tt``, first core layout).

Charge at the change from T1 to T2 over supply and temperature
--------------------------------------------------------------

With the switching decks at the accuracy above, the step of SOUT as S2 opens and S4 steers (Kx = 0,
settled 0.8 us later) spread over 1.23 mV across -40 to 85 C and 1.62 to 1.98 V on the drawn core,
from -0.47 mV at -40 C, 1.62 V to -1.70 mV at 85 C, 1.98 V, which is about 1.6 LSB. Scratch runs of
the transition deck on the schematic core at the four corners of that range split it up:

==================================== ================== ================== ================== ==================
Schematic core                       -40 C, 1.62 V      -40 C, 1.98 V      85 C, 1.62 V       85 C, 1.98 V
==================================== ================== ================== ================== ==================
as drawn (S2 pmos w=3, dummy w=2)    -0.95 mV           -1.62 mV           -1.82 mV           -2.15 mV
no dummy                             +0.18 mV           +0.70 mV           -0.39 mV           +0.40 mV
dummy w=1                            -0.40 mV           -0.43 mV           -1.09 mV           -0.84 mV
dummy w=1, S2 pmos w=1.5             -0.06 mV           -0.16 mV           -0.20 mV           -0.23 mV
==================================== ================== ================== ================== ==================

The dummy on SVG, sized against the inaccurate readings of the first transition deck, turned a step
that rose with the supply into one that fell about twice as fast. What stayed with half the dummy
moved with temperature, and came from the pmos of S2's T-switch, whose channel charge grows as its
threshold falls. S2 only senses, so its pmos now has the nmos's width, and the phase margin with S2
the least phase margin at ss_cold moved from 71.7 to 72.9 degrees (stability bench, schematic). On the drawn core the
step now lies between +0.13 and +0.46 mV over the same range, a spread of 0.32 mV against 1.23 mV
(transition deck at each corner of the range, tt, extracted). With these sizes the model bench at tt
gave errors after trim from -1.97 to +0.22 LSB before the comparator's threshold change of the
previous section and the -0.66 to +0.34 LSB given there after it. No model bench ran on the old
sizes with the accurate decks.

The fine autozero deck at the fast, hot end
-------------------------------------------

The CI run on 9eec9a8 ended SIGNOFF FAIL: the model bench at ff_hot stopped with "the comparator
never read high in the fine autozero" for its condition at 85 C and 1.98 V, so error_after_trim_model
had no figure at that corner, and the planted fault on S4's dummy was judged to catch nothing,
because its row failed without it. The autozero deck ran FINE for 0.5 us, a length cut for CI's time
and tried at tt only. In that condition SOUT's staircase started 1.49 mV below VCM, crossed VCM
273 ns after FINE rose, and the extracted comparator first read high 309 ns later, with SOUT 2.0 mV
above VCM (a scratch copy of that deck run for 2 us); at tt and 27 C, on the first core layout, that
latency had been 66.5 ns.
The deck now stops once CMP has risen to 90% of VDDD after FINE, with 2 us as a time-out only.

After the fix the model bench at ff_hot gives errors after trim of -0.375 to +0.344 LSB (``signoff
sim signoff/impcdc.toml model --corner ff_hot``, extracted blocks), and at ss_cold, with the 0.5 us
deck, -0.906 to +1.000 LSB. With the planted fault applied to a scratch copy, the same bench gives
-4.719 to +5.000 LSB at tt and -3.062 to +4.000 LSB at ff_hot.

Simulation time of a conversion and CI's CPU time
-------------------------------------------------

The CI run on fa1112a took 4447 s on 8 cores, about 590 CPU-minutes, for 49 transistor conversions.
One conversion at tt (Kx = +0.25, the demo bench's deck on the first core layout, run alone with
``rusage all``) took 301 s of CPU for 15.3 us: 98,955 time points, 26,344 of them rejected, and
422,739 Newton iterations, with 220 s spent evaluating devices and 40 s factoring the matrix. T1
cost about 76 time points a clock and the phases with the clock doubler running about 280. The steps
are set by breakpoints: the clock's edges, and the events of the co-simulated logic, after each of
which ngspice restarts near 1 ps. A trtol of 15 or 50, an itl4 of 20 or 50 gave exactly the same run,
and Gear integration took 348 s. A clock with tanh edges and no breakpoints took 168 s but let the
latch decide wrongly (code 44 against 52), so the breakpoints stay.

Three causes were cut (scratch copies of that deck unless a bench is named):

#. signoff hands each command bench one core and runs as many benches as it has cores, while each
   converting bench started three ngspice runs of its own, so about 16 to 24 runs shared 8 cores.
   A reading that took 5 CPU-minutes alone took about 13 under that load. The command benches now
   start one ngspice run at a time (``IMPCDC_JOBS``, 1 unless set, and 3 for the make targets run
   by hand).
#. Magic extracts every drawn finger as a device of its own, and every device is evaluated at every
   Newton iteration. With the core's parallel fingers merged by hand in a copy of its extracted
   netlist (168 to 75 MOS instances), the conversion took 217 s with the same code. The redrawn
   core has 99 MOS instances, the comparator 114 and the bias 16.
#. A reltol of 3e-3 (from 1e-3) cut the time points of the agreement bench's conversion at tt from
   94,270 to 58,375 and its CPU time from 427 s to 276 s, with the same fractional code (57.419).
   The longest conversion of the conversion bench gave fractional codes of -210.076 and -210.094 at
   ss_cold, and -211.198 and -211.394 at ff_hot, where the fine autozero ended 18 clocks later and
   at another level. One conversion at tt with 0.5 ns steps and one at a reltol of 1e-4 had given
   57.414 and 57.420 against 57.425. A reltol of 5e-3 gave 59.244 against 59.813 on the present
   design, and 8e-3 50.639, so 3e-3 is kept.

The first CI run after these changes (``.ci/run`` on a clean clone, 8 cores) took 3677 s, and the
runs of its benches added up to 312 minutes, 175 of them in the trim and transfer benches'
38 conversions, which ran at about 4.4 minutes each with eight runs side by side, against 3.2
minutes with three. The autozero reach bench took 20.7 minutes for its 20 samples, because each of
its 13 decisions was simulated at 20 ps; at 0.1 ns steps, the step that its own first version was
found to need, two samples gave trip points 117 and 15 uV apart from those at 20 ps and took a
fifth of the time. The bench now runs at 0.1 ns, and the model's autozero deck holds four clocks
before FINE rises. For the next CI run, the autozero deck's fine phase was cut to 0.5 us (too short at
ff_hot, see the section on the fine autozero deck above) and signoff ran half as many checks side by
side as there are cores (``SIGNOFF_JOBS`` in the Makefile), which the next paragraph undoes.

The CI run on 9eec9a8 (four checks side by side on 8 cores) took 3769 s and 215 CPU-minutes. Its
command benches ran ngspice in their own folders, where signoff's start-up file, which holds ngspice
to one thread, is not read, and there ngspice evaluated devices on two threads, the second spinning
while it waited: the autozero deck of that ff_hot condition took 41.4 s of CPU in 22.0 s, and with
``.options num_threads=1`` 25.2 s in 25.6 s, with the same reading. The conversion decks, for a
reason not looked into, ran on one thread either way (the demo bench at tt, 153 s and 169 s of CPU in
two runs, code 52 and fractional code 59.813 in both). Eight copies of that conversion's deck run
side by side on the 8 cores took 135 to 139 s of CPU each, no more than one alone, so the extra CPU
time that eight runs side by side had cost before came from the spinning threads. Each configuration
now sets ``num_threads=1`` for every simulation in its [spice] table, signoff runs as many checks
side by side as there are cores, and the production trim's eight readings, the longest chain of
conversions in CI (the trim bench at each corner and the transfer bench at tt), run two side by side.

The CI run on f1093d1 with these changes took 2162 s (the converter's spec checks 1632 s, its planted
faults 491 s) and 216.5 CPU-minutes of user time, all rows met. The faults ran after every other
check, two model bench runs at a time, each with its block decks one after another. On 801bb53 the
model bench ran its decks three side by side and a trimmed bench its points all at once, and the
comparator deck timed the pulse at 0.1 ns steps: the faults took 204 s, but the spec checks 1832 s,
and the run 2074 s and 243.6 CPU-minutes of user time, over the 240 that CI may take, with more
ngspice runs than cores for much of the spec checks. The run on f1093d1 had also run with a load average of
up to 12 on the 8 cores, and two runs of one deck alone differed by 10% (below), so how much of the 27 minutes
more came from the load was not settled. A bench now starts a run beside its first only while the
ngspice runs on the machine, its own included, are fewer than the cores.

With that rule the CI run on c652f91 took 2172 s (spec checks 1939 s, faults 188 s) and 224.9
CPU-minutes of user time, with the same figures as on 801bb53; on 10ad459, where a bench's second run
first waits a few seconds so that benches started together count each other, it took 2240 s and
222.4 CPU-minutes, again with the same figures. On c32b4fb, with the comparator's port pads, it took
2035 s and 215.7 CPU-minutes, and on 8eca315, whose code differs from c32b4fb only in comments,
2019 s and 210.4 CPU-minutes with the same figures, every configuration SIGNOFF PASS. The aim of 30 minutes on 8 cores is not met. Its floor is the CPU time over the
cores, about 28 minutes, and the chains of conversions that depend on each other: the trim bench at
each corner converts its eight readings and then its check, and the transfer bench its eight
readings and then its three points, each reading 2.5 to 4 CPU-minutes.

One conversion at tt (``signoff sim signoff/impcdc.toml demo --corner tt --samples 0``, alone on
the machine, before the comparator's port pads of c32b4fb) took 153 and 169 s of CPU in two runs on the extracted
core, comparator and bias, for 13.4 us, and 177 s for 14.2 us with the comparator and bias as
schematics (a scratch copy of the configuration without their layout keys; code 53 and fractional
code 58.376, against 52 and 59.813). Drawing the comparator and the bias changed a conversion's CPU
time by less than the 10% by which two runs of the same deck differed. A trim reading at
TRIM_GAIN 188 and Kx = -0.5 took 240 s alone, as its T1 and T2 are longer. ``make convert`` on a
clean clone with an empty HOME, alone on the machine, printed code 52 after 3 min 11 s with 188 s of
user time on 10ad459, and code 53 after 2 min 57 s with 175 s on c32b4fb, the layout and logic
builds included.


Supply current with the routed logic
------------------------------------

The current bench first took the logic's power from the synthesised netlist, which has no clock
tree and no wiring, and gave 203.4 uA in the CI run on c32b4fb. The logic that ships is the routed layout of ``make flow``,
so the bench now runs that flow beside its conversion, replays the conversion's inputs on the routed
netlist in Icarus, and reads the power in OpenROAD from the routed database, its SPEF and that
activity. On d816ee9, with the logic unchanged, it gave 234.15 uA against the limit of 220 uA
(``signoff sim signoff/impcdc.toml current --corner tt``, extracted blocks): 156.42 uA analog,
0.22 uA in the kit's interface cells and 77.51 uA (139.5 uW) of routed logic.

Without a buffer list, CTS built the clock tree of five clkbuf_16, which drew 61 uW, and the
clock pins of the 50 flops drew another 66 uW (``scripts/logic_power.py --kx 0.25`` on that commit's
routed layout). Yet 29 of those flops change on only a few edges of a conversion: the result registers as T2 ends, CODE and ERR in REPORT, and the switch controls and
the coarse direction as a phase ends. Scratch copies of the project, each routed by its own flow
and read by ``scripts/logic_power.py --kx 0.25`` on the behavioural front end, gave:

==================================================  ===============
Logic and clock tree                                Logic power, uW
==================================================  ===============
as on d816ee9, clkbuf_16 (CTS's own choice)         139.4
as on d816ee9, clkbuf_2 and clkbuf_4                116.0
three clock gates, clkbuf_16                        116.3
three clock gates, clkbuf_2 and clkbuf_4 (kept)     71.9
three clock gates, clkbuf_1, clkbuf_2 and clkbuf_4  71.1
as above without CTS's dummy loads                  69.6
==================================================  ===============

Either change alone leaves about 116 uW, which puts the converter near 220 uA. With the gates
alone, CTS builds a tree of clkbuf_16 for each of the five clock nets. Both are kept. The last two
rows save under 3 uW more, and the last needs the flow's whole CTS argument list replaced, so
neither is taken. The gates are sky130_fd_sc_hd__dlclkp_1 under SYNTHESIS and a latch and AND
gate in simulation. The RTL's outputs were compared with the previous RTL's, edge for edge, over
one conversion at each of six sensor states and three TRIM_GAIN codes (a scratch testbench that was
not kept), and the logic bench passes on the RTL and the synthesised netlist.

On 1a7745c the current bench gives 196.67 uA at tt: 156.42 uA analog, 0.22 uA in the interface
cells and 40.03 uA (72.06 uW) of routed logic. The flow bench gives a worst slack of 0.107 ns,
the removal of the internal reset at CODE[0] at the fast corner (0.128 ns before), and no routing or
antenna violation (``signoff sim signoff/impcdc.toml flow --corner tt``).

The CI run on 1a7745c gave the same two figures and every other row as on c32b4fb (its time is in
the project overview, section Tools). Its current bench spent 328 s of wall time in its own flow,
beside its conversion.
