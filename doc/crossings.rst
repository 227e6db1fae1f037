.. ----------------------------------------------------------------------------
.. crossings.rst   corner crossings and the system bench step
.. ----------------------------------------------------------------------------

================
Corner crossings
================

1 Crossings
===========

The locked corners pair slow transistors with cold, high-resistance and
high-capacitance passives at low supply, and fast transistors with hot, low
passives at high supply. The specification's ranges also allow the crossings
below, and the shortest bench of each block is run once at each of them,
outside CI. Slow and cold at low supply is the locked slow_cold corner, so it
is not repeated here. VREF is 0.6 V at every crossing.

The crossings are the following.

.. list-table::
   :header-rows: 1
   :widths: 24 10 10 14 18 24

   * - Crossing
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
     - Case
   * - fast_hot_low
     - ff
     - 1.62 V
     - 70 C
     - low
     - leaky fast devices with the least supply
   * - slow_fast_passives
     - ss
     - 1.62 V
     - 0 C
     - low
     - slow devices with small Cf and Cm
   * - fast_slow_passives
     - ff
     - 1.98 V
     - 70 C
     - high
     - fast devices with large Cf and Cm

The benches are ac and tune (channel, tune generator and bias), offset,
loop_channel, loop_buffer, buffer_step (the buffer's rising step), and
fs_step and fs_loop (fast settle on the channel alone), each at every
crossing. The system bench is no single block's and is run once,
at fast_hot_low. ``make crossings`` runs them all with
``signoff run runs/crossings.toml --only spec -j 1``, and
``make crossings CROSSINGS_JOBS=3`` three at a time. That configuration
includes no locked limits, so its lock check cannot pass and is left out,
and the verdict is SIGNOFF PARTIAL by design.

2 Results
=========

Every figure below comes from configuration runs/crossings.toml, from the
bench named in its row, at the crossing of its column. Every block is
simulated from its extracted layout (Magic, capacitance only), so every row
is a figure of the extracted blocks, with the wires between blocks at the
top level still estimated. The system bench runs the sequencer in d_cosim. Gain, upper cutoff,
offset and the channel's phase margin are at the tune code nearest 10 Hz,
which each bench finds itself. Limits are the specification's, except tail
headroom, which is the project's own.

The results of the crossings run of this revision (``signoff run
runs/crossings.toml --only spec -j 3``, the command of ``make crossings``
with three benches at a time, on the benches and configuration of c0c3563)
are listed in the table below. Its spec check passed 15 of 15 items in
15 min 14 s, with a CI run sharing the machine.

.. list-table::
   :header-rows: 1
   :widths: 24 12 16 16 16 16

   * - Figure
     - Bench
     - Limit
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - Gain at 1 kHz
     - ac
     - 39.0 to 40.5 dB
     - 39.88 dB
     - 39.90 dB
     - 39.85 dB

   * - Upper -3 dB cutoff
     - ac
     - 7 to 14 kHz
     - 11.83 kHz
     - 11.74 kHz
     - 9.58 kHz

   * - Input-pair tail headroom
     - ac
     - at least 0.19 V
     - 0.407 V
     - 0.218 V
     - 0.766 V

   * - Code nearest 10 Hz (its f_lc)
     - ac
     - none
     - 9 (8.49 Hz)
     - 15 (9.67 Hz)
     - 10 (10.85 Hz)

   * - Lowest f_lc over the codes
     - tune
     - at most 12 Hz
     - 0.604 Hz
     - 0.156 Hz
     - 0.734 Hz

   * - Highest f_lc over the codes
     - tune
     - at least 200 Hz
     - 410.4 Hz
     - 385.9 Hz
     - 442.4 Hz

   * - Largest step between adjacent codes
     - tune
     - at most 1.6
     - 1.530
     - 1.474
     - 1.462

   * - Output offset, untrimmed
     - offset
     - reported
     - 13.26 mV
     - 0.06 mV
     - 8.59 mV

   * - Phase margin, channel loop
     - loop_channel
     - at least 60 deg
     - 93.2 deg
     - 93.2 deg
     - 93.5 deg

   * - Phase margin, output buffer
     - loop_buffer
     - at least 60 deg
     - 81.7 deg
     - 82.8 deg
     - 88.2 deg

   * - Overshoot of the buffer's rising step
     - buffer_step
     - at most 2 mV
     - 0.051 mV
     - 0.042 mV
     - 0.002 mV

   * - OUT 1 ms after a 300 mV step, fast settle
     - fs_step
     - within 50 mV
     - 12.0 mV
     - 21.1 mV
     - 19.5 mV

   * - The same with no step
     - fs_step
     - within 50 mV
     - 10.8 mV
     - 19.9 mV
     - 18.0 mV

   * - Power-up with FS high, 0.9 ms after FS falls
     - fs_step
     - within 50 mV
     - 13.2 mV
     - 22.3 mV
     - 21.0 mV

   * - Reset loop margin, from 0 Ohm and from the electrode
     - fs_loop
     - at least 45 deg
     - 66.9, 79.8 deg
     - 74.9, 88.0 deg
     - 54.6, 87.7 deg

   * - Chain gain, channels 0 to 3
     - system
     - 39.0 to 40.5 dB
     - 39.87, 39.82, 39.87, 39.83 dB
     - not run
     - not run

   * - Crosstalk, worst pair
     - system
     - at most 1 %
     - 0.106 %
     - not run
     - not run

   * - Supply power
     - system
     - reported
     - 75.8 uW
     - not run
     - not run

The system bench was not run at slow_fast_passives and fast_slow_passives,
because each block's own bench already covers those crossings. The supply
power is limited by the specification at the typical corner only, so it is
reported here without a limit.

3 Misses and margins
====================

No block stopped working and no figure missed its limit at any crossing.
The smallest margins are these:

- The step between adjacent codes at fast_hot_low is 1.530 against the
  limit of 1.6. It is set by the junction leakage that the stack carries at
  70 C, as explained below.
- The upper cutoff at fast_slow_passives is 9.58 kHz, 2.58 kHz above its
  lower limit. It is the lowest of the three, with the high MIM corner on
  the Miller capacitor at 70 C. The highest, 11.83 kHz at fast_hot_low,
  keeps 2.17 kHz under the upper limit.
- The reset loop's margin from a 0 Ohm source at fast_slow_passives is
  54.6 deg against 45, the lowest of the crossings, with the high MIM
  corner on both Miller capacitors.
- The tail headroom at slow_fast_passives is 0.218 V, the same as at the
  locked slow_cold corner within 0.1 mV. It is set by the slow, cold pfet
  thresholds at 1.62 V, not by the passives.
- The buffer's phase margin at fast_hot_low is 81.7 deg on the drawn
  buffer, whose compensation capacitor grew from 45 um to 48 um a side;
  the schematic buffer of the previous revision gave 79.3 deg there.

The codes whose output DC lies outside 0.45 to 0.85 V at the two hot
crossings are left out of the tune figures, because the stack cannot carry
the junction leakage of the summing node at those codes. The output offset
there is the drop across the pseudo-resistor as it carries that leakage in
its saturating direction.

A first run of the same configuration on the channel's schematic (before
the layout key was added) gave a step of 1.488 and an offset of 10.52 mV at
fast_hot_low, and 6.94 mV at fast_slow_passives. The extracted netlist gives
the stack's shared middle diffusion a perimeter of 1.21 um a device, where
the schematic carried 0.21 um, so its leakage is larger and every code's
f_lc is lowered further at 70 C. The other figures of that run lie within
0.3 kHz (upper cutoff) and 0.04 dB (gain) of the table above.

4 System bench time step
========================

The system bench caps ngspice's time step at a twentieth of the sequencer
clock (52 ns), where it was 5 ns before. The two caps were compared at tt with
configuration signoff/selkie.toml and the system bench, on the schematic,
one ngspice thread each, with other simulations sharing the machine. The
5 ns run used a copy of the deck that differed only in its tran line. A
third run at 26 ns was added to show how the crosstalk figure moves with the
step.

The results of the three runs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 14 34 20 20

   * - Step cap
     - Wall time
     - Chain gain, channels 0 to 3
     - Crosstalk, worst pair
     - Supply power
   * - 5 ns
     - 9 min 5 s
     - 39.844, 39.787, 39.848, 39.789 dB
     - 0.0155 %
     - 75.614 uW
   * - 26 ns
     - 3 min 3 s
     - 39.845, 39.787, 39.847, 39.788 dB
     - 0.0294 %
     - 75.614 uW
   * - 52 ns
     - 2 min 33 s
     - 39.845, 39.787, 39.846, 39.789 dB
     - 0.0317 %
     - 75.614 uW

The chain gain moves by at most 0.002 dB and the power not at all. The
crosstalk figure is 0.016 percentage points higher at 52 ns than at 5 ns,
and the figures of single channel pairs move up and down with the step
(channel 2 into 3 reads 0.0155 %, 0.0048 % and 0.0181 % at 5, 26 and
52 ns). Only the step differs between the runs, so these changes are the
solver's error, not the circuit's crosstalk. They are under 2% of the
specification's 1% limit, so the 52 ns cap was kept. A crosstalk figure of
a few hundredths of a percent from this bench must be read as at the
solver's resolution.
