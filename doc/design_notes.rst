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
