.. ----------------------------------------------------------------------------
.. failures.rst   design failures met, with cause and fix
.. ----------------------------------------------------------------------------

================
Design failures
================

1 Channel
=========

1.1 Upper cutoff below 7 kHz
----------------------------

The first OTA, with a Miller capacitor of 64 um by 64 um, gave an upper
cutoff of 6.96 kHz at tt (ac, schematic). The tail mirror (w=16) delivered
3.3 uA instead of 4 uA because its drain-source voltage differs from the
bias diode's, and the input pair ran at a gm/Id near 22 per volt, so gm1 was
37 uS (scratch operating point, schematic). The tail was widened to w=20 (4.1 uA) and the capacitor reduced to
54 um by 54 um, which gives 9.7 kHz at tt (ac, schematic).

1.2 Stand-in replica off by 3.7 times
-------------------------------------

While the tune generator was being designed, the channel was driven from a
stand-in replica whose source voltage was set by the weak-inversion formula.
The replica at 50 nA sits in moderate inversion, so 0.31 V gave 37.7 Hz
instead of 10 Hz (scratch ac deck with the stand-in, schematic). The source
voltage was searched instead. The product tune
generator is unaffected because the code map does not depend on the
replica's inversion level, only on the tap voltage.

1.3 Phase margin bench could not open the loop
----------------------------------------------

The loop closes inside the channel cell, so no series probe can be placed
from a bench. A first bench repeated the channel's netlist around a probe,
which would drift from the cell and could never simulate the extracted
layout. The bench now drives VREF with the electrode at AC ground and takes
the return ratio v(sum) / (v(vref) - v(sum)) from the cell as it is. At tt
the two methods agreed within 2 degrees (89.6 degrees from the scratch
probe deck, 91.5 degrees from loop_channel, both schematic).

1.4 A search that used a measure
--------------------------------

The first search for the code nearest 10 Hz used a measure of the -3 dB
point. At codes whose cutoff lies below the sweep the measure fails, and the
sign-off voids a run in which any measure fails. The search now estimates
f_lc from the gains at 10 Hz and 1 kHz as a first-order high-pass, which
cannot fail, and the reported figures still come from the exact -3 dB points
of the ac post script.

2 Multiplexer and buffer
========================

2.1 Mirror currents 17% low
---------------------------

Single wide devices (w=16 and w=40) copying the w=4, l=4 bias diode gave
17 to 18% less current, because the kit bins the model by width (scratch
operating point, schematic). Every
mirror on VBP and VBN is now built from repeated w=4, l=4 units.

2.2 Overshoot on the rising step
--------------------------------

With a 4 uA tail, a 10 uA output source and 5.4 pF of compensation, the
buffer's output stage could not follow the Miller slew. The first stage
collapsed and the output overshot by 47 mV (12%). The tail was reduced to
3 uA, the output source raised to 12 uA and the compensation to 4 pF,
which leaves 5.7 mV of overshoot at fast_hot only (scratch settling run,
schematic).

2.3 Input pair near triode at fast_hot
--------------------------------------

With a standard-threshold nfet mirror the buffer's pair kept only 0.13 V at
an input of 0.45 V at fast_hot. The mirror and driver are now
nfet_01v8_lvt, which lowers the first-stage output to 0.40 to 0.50 V and
leaves the pair 0.23 V (scratch operating points, schematic).

2.4 Mux gate nearly open at 0.85 V
----------------------------------

The first transmission gate of standard-threshold devices had about
200 kOhm of on-resistance at 0.85 V at slow_cold, against a 30 kOhm budget.
The gates are now nfet_01v8_lvt and pfet_01v8_lvt, at most 11.3 kOhm (scratch on-resistance sweep at slow_cold, schematic).

3 Tune generator and bias
=========================

3.1 Inverter leakage over the VDD budget
----------------------------------------

Minimum-length inverters (l=0.15) in the switch trees leaked about 21 nA
each at fast_hot with their input high. At code 31 the generator drew
155 nA from VDD against its 0.1 uA budget. The inverters are now l=1, and
the generator draws 49.9 nA at fast_hot (scratch run, schematic).

3.2 Code map steeper than the weak-inversion formula
----------------------------------------------------

The map f_lc(k) = I_rep exp(-(VREF - T(k))/U_T) / (N U_T 2 pi Cf) does not
hold exactly in the kit's BSIM4 model. At equal source voltages the stack
carries 0.72 of I_rep / (2 U_T), and raising the source from T(k) to VREF
costs 3.4 to 8 times less current than the exponential predicts, because
the slope factor cancels only in part against the body effect (scratch
stand-in stack, schematic). The channel's
f_lc is therefore 2.4 to 5.9 times the formula, and a 9.7 mV tap step gives
1.42, 1.46 and 1.36 per code at tt, slow_cold and fast_hot (ac, schematic).
The tap span of 0.15 V to 0.46 V below VREF still places the 12 Hz and
200 Hz codes inside the table at every corner, with spare codes at both
ends, so it was kept. A model of f_lc against code must take VTUNE and the
stack's current from simulation, never from the formula.

3.3 VBP filter that filtered nothing
------------------------------------

The first bias cell described its 62 kOhm and 0.8 pF on VBP as a 1 kHz
filter. The pole is near 3 MHz, and a 1 kHz pole would need about 200 MOhm,
which poly cannot give (scratch AC run of the bias cell, schematic). The parts were kept for what they do, which is to
hold VBP to VDD through fast supply steps, and the description was
corrected.

4 Benches
=========

4.1 System record with repeated time points
-------------------------------------------

The first system run wrote its waveform with eight significant digits.
Around clock edges ngspice takes steps of a picosecond, which eight digits
cannot tell apart at 0.1 ms, so 6448 time points repeated (system at tt, schematic) and the post
script refused the record. The deck now writes twelve digits.

4.2 Short first frame after reset
---------------------------------

SYNC first rises one clock after reset is released, when the counter
reaches phase 1 of channel 0, and every later rise comes at phase 0. The
first frame is therefore one clock short, and the post script's check that
SYNC is periodic failed on it. Frames that end before the analysis window
are now left out, and a test holds a short first frame.

5 Channel layout
================

5.1 Tune wire too close to the Miller capacitor
-----------------------------------------------

The first channel layout ran VTUNE on met3 0.6 um above the OTA, across the
top of its 54 um Miller capacitor. Magic reported 180 capm.11 errors (met3
closer than 1.34 um to an unrelated MIM plate) and KLayout one capm.2b_a
(drc in signoff/channel.toml). The tune wire was moved to 2.2 um above the
OTA, and both decks then reported no error.

5.2 Dummy capacitor left floating
---------------------------------

The moats that separate OUT and IN from the rest of the array also cut the
dummy ring's met3 on both sides of one left-hand ring dummy, which would
have left it floating (scratch DRC and LVS of the array). It is held on VSS
by a met4 link across the IN wire and a tie via in its widened met3 edge.
No link crosses OUT, so no met4 lies over the OUT wire.

5.3 OUT coupled to IN and SUM through the array
-----------------------------------------------

With a 0.6 um moat between the OUT wire and the IN sheet, IN to OUT read
10.4 fF, and Cf's met3 plate reaching the OUT wire along its whole width
gave 9.54 fF from SUM to OUT (scratch extraction of the array). A 1.2 um
moat took IN to OUT to 7.1 fF, and a narrow neck at one corner of Cf's
plate took SUM to OUT to 9.21 fF, of which 8.6 fF is the strap over Cf's
own plate that every Cin unit carries too.

5.4 Open in the mirror and a short cut array
--------------------------------------------

Two faults were found in the OTA's drawing code before its first clean run.
The li joining the mirror's first1 column to its gate bar stopped 0.035 um
short of the bar, which would have opened first1. The cut-array count took
the cut size off twice, so a gate contact exactly one licon wide raised an
error. Both were corrected, and the OTA passed DRC and LVS on its first full
run (scratch configuration of the OTA alone).

5.5 Middle diffusion leakier than the schematic said
----------------------------------------------------

The schematic gave the stack's shared middle diffusion a perimeter of
0.21 um a device. Magic extracts 1.21 um, because the perimeter includes
the gate edge as it does on every other diffusion of the kit. The junction
leakage that the stack carries at 70 C is therefore larger on the extracted
channel, and at fast_hot_low the step out of the 12 Hz code rose from 1.488
(schematic) to 1.531 (extracted), against the limit of 1.6, with the
untrimmed offset from 10.5 mV to 13.3 mV (ac, tune and offset in
runs/crossings.toml). The drawn diffusion is already the smallest the rules
allow, so the layout was kept, and the schematic now carries the extracted
area and perimeter so that the two agree.

6 Model, sequencer and flow
===========================

6.1 Stack current taken too far from its operating point
--------------------------------------------------------

The first fit took the stack's forward current from its current at 50 mV
across it, divided by 1 - exp(-V/U_T). On the extracted channel at tt the
model then read 11.63 Hz at code 13 where the transistors read 10.78 Hz
(+7.9 %), and flc_error_pct was 6.7 %. The subthreshold stack in the kit's
models does not follow that factor exactly: its current at 50 mV is 8 to
10 % above what its conductance at zero bias predicts. The fit now takes
the difference of the currents at 5 mV above and below the source, which
is the conductance that sets f_lc and also cancels the junction leakage.
The error at tt fell to 4.6 %.

6.2 Inner probe of a deck run outside signoff
---------------------------------------------

The model bench first ran benches/ac.sp itself, whose probe of the OTA's
tail (v(xch.xota.tail)) signoff translates for an extracted channel. Run
by the bench's own ngspice call, the name did not exist and the deck
stopped. The model bench now runs its own sweep deck, which probes only
pins.

6.3 Model too slow in Icarus
----------------------------

The channel model's cutoff testbench is slow in Icarus: at dae61ce, vvp
took 116 s of wall time for code 13 (10.48 Hz, 2.16 s of simulated time)
with the fit of a tt run of the model bench. An earlier note gave 485 s
for one code, a figure that no kept run supports. The same sources built
with Verilator ran the three codes in under a second after a 8 s build, so
the model benches use Verilator, and Icarus keeps the sequencer's logic
and reset benches and the model's test of an unknown code.

6.4 Unknown outputs read from a concatenation
---------------------------------------------

Icarus 13 returned true for $isunknown({en, sync}) with every bit known,
which gave 9,600 false failures in the first logic bench. The checker tests
each signal on its own.

6.5 Faults in the model's testbenches
-------------------------------------

Three faults were met while the model's benches were first run. The cutoff
search stopped when its first try lay in the pass band, where the upper
pole lifts the gain ratio against 1 kHz above one, so a try there now only
moves the search down by a factor of 4. Under Verilator, $finish inside the
search loop let the loop run on to its failure message, so the loop now
ends with break. The band deck kept the high rail in a vector, which the
next operating point's plot hid, so the value is now held in a control
variable. The channel model also set its operating point at time zero,
before a testbench could be sure to have set the code, so it now settles at
its first step (same figures at tt before and after).

7 Second revision of the channel
================================

7.1 Output clipped at 4 mVpp
----------------------------

The stretch row thd_large read 6.09 % at slow_cold on the extracted channel
(sign-off run of dae61ce), against 1 %. The stack conducts exponentially
when OUT falls below SUM and saturates when it rises, so a tone lifts the
output DC until the mean current is zero, from 0.600 V to 0.738 V at 4 mVpp
(schematic). The follower's body sat on VSS, which raised its threshold to
0.634 V at 0.6 V of source-body voltage, and at 1.62 V the second stage's
load left saturation near OUT = 0.82 to 0.85 V, so the tone's top was
clipped. The follower now sits in an isolated p-well in a deep n-well with
its body on OUT. On the schematic (thd at 4 mVpp, `signoff sim
signoff/selkie.toml thd --schematic --at vin_pp=0.004`) the row reads
0.549 %, 0.140 % and 0.106 % at slow_cold, tt and fast_hot. fhc rose to
9.70 kHz at slow_cold and 12.31 kHz at fast_hot (ac, schematic), and the
channel's phase margin stays at 91.6 and 91.0 deg (loop_channel,
schematic), so the Miller capacitor was kept at 54 um by 54 um.

7.2 Miller capacitor over the OTA's devices
-------------------------------------------

The first drawing put the 54 um by 54 um Miller capacitor over a block of
small devices. layout/capm_check.py on that GDS found 19 shapes straddling
the capm (12 poly, 5 li, 2 met1) and 68 wholly under it, which signoff's
DRC passed (capm.10 is in neither deck). The OTA was redrawn with the
capacitor left of a column of the small devices and the input pair on the
right, 140.65 um by 57.0 um, and the query now finds no shape under any
capm of the channel.

7.3 Floating mirror tap
-----------------------

While the OTA was redrawn, the old VSS track above the mirror was removed
and the mirror's upper p-tap was left on no net. DRC and LVS both passed,
because a tap on no net is neither a spacing error nor a device. A
connectivity probe of the draft GDS found it, and the VSS trunk now reaches
that tap.

7.4 Shielded stack, first drawing
---------------------------------

The first drawing of the stack inside its rings and under its plate failed
DRC and LVS (scratch run of the channel configuration). A via1 of the short
met1 bridge that takes VTUNE under OUT touched the n-well ring, which
shorted VDD to VTUNE, because the stack's offset had been measured from
the OTA's OUT pin centre and not its edge. The rings' licons, on a 0.17 um
space, fell under it once snapped to the 5 nm grid, so the rings now use a
0.2 um space. The VSS bus under the plate was too short for its via3 array
(via3.4), and the plate's edge sat 0.81 um from a dummy column's met3
(Magic met3.3c). The offset, the bus length and the stack's position were
corrected, and the channel is clean in both decks and matches in LVS.

7.5 Logic bench without a fit file
----------------------------------

Once the model's multiplexer took its settling from a fit file, the
sequencer's logic bench, which runs the multiplexer model in Icarus at no
analog corner, stopped at time zero with "selkie_mux: cannot open
selkie_fit.txt", and the logic rows gave no value in the first CI run of
this revision. The bench now names the committed tt fit
(model/selkie_fit_tt.txt). It prints 0 failures and 0 unknown outputs, and
2715 failures with the dead_phase fault applied (run.sh on a patched copy).

8 Model, second revision
========================

8.1 One time constant for both directions
-----------------------------------------

The first multiplexer fit used one time constant for rising and falling
steps, and the comparison with its own transient read 18.7 mV at fast_hot
against the project's 20 mV bound (model bench at fast_hot, extracted
channel). The buffer settles faster rising than falling (69.5 ns against
175.9 ns at fast_hot), so the model now takes a time constant and a slew
rate for each direction, and the figure is at most 13.3 mV at the three
corners.

8.2 Model steps coarser than the delay
--------------------------------------

The multiplexer model first ran in 5 ns steps, which rounded the fitted
delay of 17 to 37 ns and added about 2 mV to the comparison at tt. Its
testbench now uses 1 ns steps.

8.3 Held charge read across an edge
-----------------------------------

The held-charge fit first read MUXOUT 5 ns before an enable's edge. On the
transient's 10 ns output grid that sample can lie after the edge, which gave
the held shift the wrong sign and 18.9 mV in the comparison test. The fit
now reads 20 ns away from both edges.

8.4 Crosstalk of the tone fit
-----------------------------

The model's crosstalk first read 0.5 % at the code nearest 10 Hz at tt,
although its multiplexer leaves nothing of one channel in another's samples.
The stack's rectification moves each channel's DC with the high-pass time
constant, and the tone fit's quadratic baseline leaves part of that drift
in the tone columns. The model's figure is now taken at code 8, as the
system bench takes the transistors' (0.041 % at tt).

8.5 Second top module in Icarus
-------------------------------

Without -s, Icarus elaborated selkie_mux as a second top module beside the
testbench, and the model's tests ran about seven times slower. Every Icarus
build of the model names its top module.

9 Periphery layout
==================

9.1 String switches too far from a substrate tap
------------------------------------------------

The first drawing of the tune generator placed its five switch rows above
the string with no tap between them, and Magic reported LU.2 (an nfet more
than 15 um from a p-tap) on the upper rows. A VSS tap strip now runs under
the first switch row, and the row pitch fell from 3.2 um to 3.0 um so that
the fifth row lies 14 um from it (Magic DRC of the drawn tune_dac).

9.2 Replica gate pad beside the feed's poly
-------------------------------------------

The replica's gate pad lay 0.19 um from the first feed pfet's poly, under
the 0.21 um of poly.2, in both decks. The replica moved down to leave
0.29 um.

9.3 Tap contacts snapped under their space
------------------------------------------

The licons of a long tap strip came out 0.165 um apart in both decks.
devices.centres() snaps centres that fall on half the grid with Python's
round(), which rounds some up and some down. The strip's contacts are now
spaced 0.2 um, as the channel's rings already were. The primitive itself is
unchanged, and a long tap drawn with it can meet the same fault.

9.4 Implant of the tap strip against the string's
-------------------------------------------------

The tap strip's p+ implant ended 0.325 um from the string's, inside psdm.1.
The switch rows and the strip moved up 0.1 um.

9.5 Buffer pfets too far from an n-tap
--------------------------------------

The buffer's three rows of 4/4 pfet units had one n-tap row above them, and
the lowest row lay 15.4 um from it, which Magic reported as LU.3. An n-tap
row in li now runs under that row's gate pads, tied by mcon to its VDD
source lines.

9.6 Pin past the cell's edge
----------------------------

The buffer's VBP pin ran 0.25 um past the top edge, because the riser's end
cap was drawn from the edge outward. It now ends half a track short of the
edge, and the cell's bounding box is its drawn height again.

9.7 Cut report joined the two ends of a resistor
------------------------------------------------

layout/cut_report.py took all poly as one conductor, so the bias filter's
resistor joined IBIAS and VBP into one net, and the report stopped with
"net VBP is not labelled". It now takes the poly of a resistor body
(poly.res, 66/13) out of the conductor, and a test draws a resistor whose
two heads must be two nets.

9.8 One enable coupled three times as hard to OUT
-------------------------------------------------

The multiplexer was first drawn with its OUT riser between the second and
third gates, beside EN2. Extraction gave 0.379 fF from EN2 to OUT against
0.13 fF from EN1 and EN3 and 0.02 fF from EN0, so channel 2's enable kicked
the held MUXOUT about 10 mV further than the others when it fell (-30.4 mV
at 0.35 V against -18.3 mV at 0.30 V on channel 0, model bench at tt), and
the model's held charge, a function of the level alone, could not follow
it. The riser now stands one pitch left of the first gate, where a gate
before it would have its OUT line, and every gate's OUT line runs to the
top edge, so each EN line has an OUT line of the same length 1.95 um to its
left. The four couplings extract as 0.198 fF each, and the cell grew from
152 um2 to 170 um2.

10 Multiplexer model on the drawn blocks
========================================

10.1 The model missed steps that it had not been fitted to
----------------------------------------------------------

With the fit of the second revision (one delay, a held shift linear in the
level, fitted to steps between 0.45 and 0.85 V), the model's OUT was up to
47 mV from the transistors' on a rising step from 0.28 to 1.10 V at tt, and
the worst window RMS over 0.1 to 2 us of each slot and every dead phase was
24.9 mV (model bench at tt, schematic mux4 and outbuf). On a rising step
the buffer's slope takes about 300 ns to reach its slew rate of 0.60 V/us
(0.41, 0.53 and 0.57 V/us over the first three 100 ns), while a falling step
starts at its full rate. One delay (12.5 ns) could not serve both, and the
fit took a rising slew rate of 0.551 V/us instead, which falls behind on a
long rising step.

10.2 Two delays, one of them zero
---------------------------------

A delay for each direction brought the figure down to 14 mV, but the
falling delay fitted to zero, and a parameter at zero is no parameter that
a doubling can show. The model now delays only rising steps, and a falling
step starts at once.

10.3 Held charge curved over the channel's range
------------------------------------------------

Without the mux4 cell's estimated 30 fF on OUT (dropped when mux4 was
drawn), the shift of the held MUXOUT grew and curved: -30.4 mV at 0.25 V,
-20.3 mV at 0.60 V, +16.4 mV at 0.95 V and +60.6 mV at 1.33 V at tt. A line
through the dead phases left up to 11 mV. The held shift is now a cubic in
the level about 0.6 V, first fitted through the eight dead phases of the
two fit transients, whose levels run from 0.25 V to the channel's rail, and
a cubic left under 2 mV there.

10.4 Rising target taken during a fall
--------------------------------------

The first model with a rising delay looked for a rising target before a
falling one, so for one delay after every falling step it took MUXOUT of
40 ns before, which lay above OUT, and pulled OUT back up. The comparison
read 17 mV in that slot against 3 mV for the fit's own response in Python.
The model now heads down at once whenever MUXOUT lies below OUT.

10.5 Window past the transient's end
------------------------------------

The last dead phase's window ended exactly at the transient's last sample,
and the model's 5 ns output stops just short of it, so the bench stopped
with "the transistor run does not cover every compared window". Dead-phase
windows now end 20 ns before the next edge, as the held-charge reading does.

10.6 Rising steps past the buffer's range
-----------------------------------------

The second fit transient first rose to 1.20 V and started from 1.33 V at
every corner. At slow_cold the channel's own rail is 1.10 V, and above about
1.0 V the buffer's rising steps there settle with a tail of 0.09 to
0.02 V/us for a microsecond after the slew, which the model's one rising
time constant cannot follow: the window figure read 16.2 mV at slow_cold
against 12.6 mV at tt and fast_hot (model bench, extracted blocks). The
second transient now starts on the channel's high rail at the corner
(1.32 V at tt, 1.10 V at slow_cold, 1.55 V at fast_hot) and rises no
higher than 0.95 V, the top of the buffer's specified range, and the
comparison's levels (0.30, 0.90, 0.35 and 0.60 V) stay inside it.

10.7 One window limit for every corner
--------------------------------------

The window row must hold the fitted model at every corner and fail with
any one fitted parameter doubled or halved at every corner. The attempts,
each on the model bench at the three corners:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Fitted model (mV), tt, slow_cold, fast_hot
     - Least with one parameter off (mV)
   * - One delay, held charge a line in the level, steps from 0.45 to
       0.85 V (schematic mux4 and outbuf, tt only)
     - 24.9
     - 18.1, under the fit itself
   * - A delay for each direction (tt only, Python response)
     - 14.2
     - 14.2: the falling delay fitted to zero
   * - Rising delay, cubic held charge fitted through the dead phases,
       second transient from the corner's rail (extracted blocks)
     - 3.70, 4.84, 6.25
     - 5.90, 4.45, 10.72
   * - The same with every parameter fitted by least squares on OUT at
       once (extracted blocks)
     - 3.55, 3.70, 5.33
     - 7.03, 3.68, 9.20

The last is the model as built, with a limit of 6 mV. The window row
(model_mux) is met at every corner. The sensitivity row
(model_mux_sensitivity) is met at tt and fast_hot and missed at slow_cold,
where the cubic term fits to -3.7 mV/V3 and the rising delay to 21.7 ns:
doubling or halving either moves the figure to 3.68 to 4.58 mV, below the
6 mV that the fitted model needs at fast_hot. A quadratic held charge
gave 4.19, 3.69 and 6.37 mV with 7.50, 4.62 and 9.09 mV off, and comparison
windows of 0.1 to 1 us gave no limit between the two either (exploration
on the same transients in Python). The row stands in the open items with
its best figure.

10.8 Model fits stopped by a missed row
---------------------------------------

``make model-fits`` first stopped at slow_cold without writing its fit
file, because ``signoff sim`` exits non-zero when any row it prints is
missed, and the model bench's sensitivity row misses there. The fit had been
written. The model targets (model-fits, step and record) now read the
bench's own end, its last figure in the command's log, and stop only when
that is missing.


11 Fast settle
==============

11.1 Discharge device with no model bin
---------------------------------------

The boost gate's discharge was first one nfet of 0.42 by 40 um, and ngspice
stopped on it at every corner: the kit's continuous model has no bin that
long at that width. Two of 0.42 by 20 um in series then gave no operating
point at slow_cold, with the reset open or closed (gmin and source stepping
both failed, scratch run on the schematic channel). Three of 0.42 by 8 um
in series converge at every corner.

11.2 Ringing that was the time step
-----------------------------------

The first fast-settle transient at slow_cold showed 6 mV peak to peak at OUT
over the last 20 us of the reset, growing slowly, which read as a limit
cycle. Its maximum step was 1 us, against a reset loop that crosses over
near 1.4 MHz. At a 20 ns step the same run shows 0.1 uV (schematic channel).
The recovery bench now runs at 50 ns.

11.3 Boost that fades too fast
------------------------------

The boost gate is sampled from VBN while FS is high and drained through a
mirror once it falls. Through one 0.42 by 8 um device it drained in about
3 us, and OUT rose 190 mV above its level and came back with the normal
loop's time constant of about 16 us (fs_step at tt, schematic). Three such
devices in series drain it in about 10 us and leave 170 mV. A fade slow
against the normal loop, some hundreds of microseconds, needs about 1 nA
into the boost's 1.4 pF gate, a thousandth of VBN's reference, and that was
not tried. The kick stays inside the output range (0.76 to 0.78 V at the three
corners) and is gone well before 1 ms, so the recovery rows hold with it.

11.4 Shorts while drawing the reset
-----------------------------------

Three shorts and one DRC error came up while the channel was redrawn, each
found by signoff's LVS or DRC on a scratch configuration. The FS pin's met2
landed on the via stack of the VSS riser, and the pin moved to x = 76.96 um.
The first source column of the boost's sink, stretched down to its tap,
touched XMP3A's strap on the second-stage node, and it now stops at the
diffusion. After the FS riser moved, its contact fell on the VDD tie of
the switch's n-well ring (an mcon spacing error as well), and the gate bar
is now contacted inside the ring's hole. A constant reused from the stack
gave the switch's gate bar 0.5 um where 0.45 um was meant, and it has a
name of its own.

11.5 False operating point from the kit's well diode
----------------------------------------------------

The kit's p-well to deep n-well diode from OUT to VDD let ngspice report a
converged operating point with OUT at 1.93 V, above VDD, and the
second-stage node at 39 mV (schematic channel at tt). Its model carries a
series resistance of 900e-12 Ohm um2, about 37 pOhm at this area, and the
project's own diode with the same constants reproduces the false point
when that resistance is added. cells/channel_wells.spice leaves the
series resistance out, and every channel deck now runs 10 us from its
operating point and fails when OUT or the second-stage node moves by more
than 1 mV, which the planted case of tests/test_op_check.py shows (OUT
moves 1.83 V).

11.6 Operating point check on real signal and on other names
------------------------------------------------------------

The check first failed the THD and system decks, whose tones and sequencer
move OUT within 10 us (1.7 mV from the tone, 22 mV on channel 0 after the
sequencer's reset). Both decks now hold their tones off and the sequencer
in reset while the check runs. It then failed the model bench and the
reset-leakage bench on the extracted channel ("no node xch.xota.second"),
because signoff gives a deck's schematic names their extracted form only
in the runs that it makes itself, and those benches run their decks
themselves. The channel fixture now picks the name from an operating
point, and the reset-leakage bench writes its copy of the tune deck with
the extracted names. The presence test must be quoted: unquoted, ngspice
splits $?&v(...) at the & and reads 0.

11.7 A planted fault that no longer applied
-------------------------------------------

The stack_doubled patch of signoff/selkie.toml did not apply to the
redrawn channel, whose met5 risers and foot it edited, and a second stack
where it placed one would have run SUM's met4 across the new VSS riser. It
was written again with the twin stack left of the OTA's OUT rise, and on a
patched copy DRC and LVS pass and the low cutoff doubles (schematic, tt:
6.65 Hz to 13.4 Hz at a tune voltage of 0.85 V).
