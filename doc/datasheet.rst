=============================================
selkie-probe four-channel recording front end
=============================================

1 Description
=============

selkie-probe is a four-channel neural-recording front end in SKY130 at
1.8 V, for a supply of 1.62 V to 1.98 V and 0 C to 70 C. Each channel is a
capacitively coupled amplifier: the electrode drives an input capacitor of
100 cap_mim_m3_1 units into a two-stage Miller OTA, whose feedback is one
unit in parallel with a pseudo-resistor of two series subthreshold nfets.
The channel gives 40 dB from its low cutoff to about 10 kHz and blocks the
electrode's DC offset. A reset switch across the feedback capacitor,
closed while the fast-settle pin FS is high, brings a channel back from an
electrode step within a millisecond (section 9.1). A sequencer closes one transmission gate at a time,
with a dead phase between slots, and a two-stage unity-gain buffer drives
the multiplexed channels onto a 10 pF lead at 30 kS/s per channel.

The low cutoff f_lc is set by a 5-bit code. A resistor string from VREF to
VSS sets a tap voltage, and a replica nfet of the pseudo-resistor's size
turns it into the gate voltage VTUNE shared by every channel. Threshold,
supply and resistor corner drop out of the map from code to f_lc, so one
code range covers 12 Hz to 200 Hz at every corner.

No block is self-biased. Every bias current is mirrored from IBIAS, which
comes from the chip's own reference. At power-up each channel's summing
node starts away from its level, so FS must be held high while VDD, VREF
and IBIAS rise, as the fs_powerup rows do (section 9.1). With FS low,
power-up fails to settle: every channel's output sits at its high rail
until the stack has returned the summing node, as long as after an
electrode step (section 9).

Every figure below names the run that made it and its netlist. "Extracted"
means the Magic extraction (capacitance only) of every drawn block that the
bench holds, with the wires between blocks at the top level estimated,
"schematic" means schematics with junction areas and estimated wire loads,
and "model" means the real-number model of section 8. Runs named "CI run"
are `signoff run` on signoff/selkie.toml, signoff/periphery.toml and
signoff/channel.toml of the revision that carries this datasheet, from
which the README's tables are also written. Figures of earlier revisions
say so where they appear.

2 Pins
======

The IP has the following pins. Digital pins swing from VSS to VDD.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Nominal
     - Function
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V, 0 V
     - one supply for analog and logic, VSS is the substrate
   * - VREF
     - analog in
     - 0.6 V
     - OTA reference, DC level of the channel outputs, top of the tune string
   * - IBIAS
     - analog in
     - 1.0 uA out of the pin
     - bias reference, drawn by the chip's current reference
   * - IN0 to IN3
     - analog in
     - electrode potential
     - electrode inputs, DC blocked by the input capacitors
   * - TUNE[4:0]
     - digital in
     - static
     - binary tune code shared by all channels
   * - CLK
     - digital in
     - 960 kHz
     - sequencer clock, eight clocks per slot
   * - RST_N
     - digital in
     -
     - asynchronous reset, active low, holds every enable low
   * - FS
     - digital in
     - low, high during power-up (section 9.1)
     - fast settle, active high: closes every channel's reset (section 9.1)
   * - OUT
     - analog out
     - 0.45 V to 0.95 V
     - buffered multiplexed output into a 10 pF lead, up to 0.95 V with a
       4 mVpp input, whose rectification lifts the channel's DC
   * - SYNC
     - digital out
     -
     - high during the slot of channel 0

3 Operating conditions
======================

The sign-off corners below are the conditions under which every figure of
section 4 was taken. The benches drive the IP as a chip would: the electrode
is 10 kOhm in series with 2 nF (with 100 MOhm across it), VREF comes through
100 Ohm, IBIAS is 1 uA with 100 MOhm in parallel, the clock and reset have
5 ns edges through 100 Ohm, and OUT is loaded with 10 pF in parallel with
1 MOhm.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.62 V
     - 0 C
     - high
   * - fast_hot
     - ff
     - 1.98 V
     - 70 C
     - low

4 Electrical characteristics
============================

The table is written by scripts/results_table.py from the CI run of
signoff/selkie.toml. Every block is drawn, and every bench simulates the
extracted netlists of the blocks that it holds, with the wires between
blocks at the top level estimated. Gain, noise and THD are taken at the
tune code nearest 10 Hz, which each bench finds itself. The status column
is the sign-off command's own. It reads "on the schematic" for the model
rows alone, because the model bench also sweeps the pseudo-resistor by
itself from its schematic. The netlist column says what each row's figure
simulated, block by block, and for a model row which transistor netlist
the model is compared with.

.. results table of signoff/selkie.toml: generated by scripts/results_table.py, do not edit

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt
     - slow_cold
     - fast_hot
     - Mismatch
     - Netlist
     - Status
   * - Gain at 1 kHz, extracted channel
     - at least 39, at most 40.5
     - dB
     - 39.89
     - 39.86
     - 39.89
     -
     - extracted channel, tune_dac, bias and mux4
     - met
   * - Input-referred noise, 100 Hz to 10 kHz, typical
     - at most 8
     - uVrms
     - 5.796
     -
     -
     -
     - extracted channel, tune_dac, bias and mux4
     - met
   * - Input-referred noise, 100 Hz to 10 kHz, worst corner
     - at most 11
     - uVrms
     - 5.796
     - 5.937
     - 5.822
     -
     - extracted channel, tune_dac, bias and mux4
     - met
   * - Input-referred noise, 10 Hz to 10 kHz
     - at most 8
     - uVrms
     - 6.404
     - 6.587
     - 6.392
     -
     - extracted channel, tune_dac, bias and mux4
     - met (stretch)
   * - Upper -3 dB cutoff, extracted channel
     - at least 7000, at most 14000
     - Hz
     - 1.073e+04
     - 9443
     - 1.193e+04
     -
     - extracted channel, tune_dac, bias and mux4
     - met
   * - THD, 2 mVpp at 1 kHz on 300 mV DC, last 10 ms of 100 ms
     - at most 1
     - %
     - 0.1706
     - 0.1947
     - 0.1296
     -
     - extracted channel, tune_dac, bias and mux4
     - met
   * - THD, 4 mVpp at 1 kHz on 300 mV DC, last 10 ms of 100 ms
     - at most 1
     - %
     - 0.1339
     - 0.5492
     - 0.1012
     -
     - extracted channel, tune_dac, bias and mux4
     - met (stretch)
   * - Lowest f_lc over the codes
     - at most 12
     - Hz
     - 0.1467
     - 0.1288
     - 0.6228
     -
     - extracted channel, tune_dac, bias and mux4
     - met
   * - Highest f_lc over the codes
     - at least 200
     - Hz
     - 419.2
     - 438.8
     - 411
     -
     - extracted channel, tune_dac, bias and mux4
     - met
   * - Largest ratio of adjacent codes between the 12 Hz and 200 Hz codes
     - at most 1.6
     -
     - 1.426
     - 1.471
     - 1.529
     -
     - extracted channel, tune_dac, bias and mux4
     - met
   * - Each channel's gain from electrode to lead, typical
     - at least 39, at most 40.5
     - dB
     - 39.8 to 39.85
     -
     -
     -
     - extracted channel, tune_dac, bias, mux4 and outbuf
     - met
   * - Each channel's gain from electrode to lead
     - at least 39, at most 40.5
     - dB
     - 39.8 to 39.85
     - 39.75 to 39.81
     - 39.83 to 39.88
     -
     - extracted channel, tune_dac, bias, mux4 and outbuf
     - met
   * - Crosstalk between consecutive channels, sampled two thirds into the slot
     - at most 1
     - %
     - 0.04576
     - 0.05301
     - 0.1043
     -
     - extracted channel, tune_dac, bias, mux4 and outbuf
     - met
   * - Supply power, whole circuit
     - at most 180
     - uW
     - 83.77
     -
     -
     -
     - extracted channel, tune_dac, bias, mux4 and outbuf
     - met
   * - Phase margin of the channel's feedback loop
     - at least 60
     - deg
     - 93.41
     - 93.54
     - 93.18
     -
     - extracted channel, tune_dac, bias and mux4
     - met
   * - Phase margin of the output buffer into the 10 pF lead
     - at least 60
     - deg
     - 85.89
     - 89.36
     - 81.8
     -
     - extracted channel, tune_dac, bias, mux4 and outbuf
     - met
   * - Gain at 1 kHz under mismatch
     - at least 39, at most 40.5
     - dB
     -
     -
     -
     - 39.88 to 39.89 (tt, 10 samples)
     - extracted channel, tune_dac, bias and mux4
     - met
   * - Lowest f_lc under mismatch
     - at most 12
     - Hz
     -
     -
     -
     - 0.1016 to 0.1514 (tt, 10 samples)
     - extracted channel, tune_dac, bias and mux4
     - met
   * - Highest f_lc under mismatch
     - at least 200
     - Hz
     -
     -
     -
     - 381.7 to 456.2 (tt, 10 samples)
     - extracted channel, tune_dac, bias and mux4
     - met
   * - Output offset, untrimmed, reported as mean and 3 sigma
     - no limit
     - mV
     -
     -
     -
     - -1.177 to 1.599 (tt, 3sigma of 20 samples)
     - extracted channel, tune_dac, bias and mux4
     - measured (stretch)
   * - Model f_lc against the transistors at three codes
     - at most 15
     - %
     - 1.373
     - 1.507
     - 3.071
     -
     - model against the extracted channel
     - met on the schematic
   * - Self-checking bench around the model
     - at most 0
     -
     - 0
     -
     -
     -
     - no analog block
     - met
   * - Unknown outputs after reset, Icarus
     - at most 0
     -
     - 0
     -
     -
     -
     - no analog block
     - met
   * - Setup slack at slow and fast corners, 5% derate
     - at least 0
     - ns
     - 831.5
     -
     -
     -
     - no analog block
     - met
   * - Hold slack at slow and fast corners, 5% derate
     - at least 0
     - ns
     - 0.1913
     -
     -
     -
     - no analog block
     - met
   * - Violations after detailed routing
     - at most 0
     -
     - 0
     -
     -
     -
     - no analog block
     - met
   * - Drain-source voltage of the OTA's input-pair tail
     - at least 0.19
     - V
     - 0.4755
     - 0.2179
     - 0.7662
     -
     - extracted channel, tune_dac, bias and mux4
     - met
   * - Model multiplexer and buffer against their transients, worst window RMS
     - at most 6
     - mV
     - 3.546
     - 3.702
     - 5.327
     -
     - model against the extracted mux4 and outbuf
     - met on the schematic
   * - The same with one fitted parameter doubled or halved, least over the parameters
     - at least 6
     - mV
     - 7.029
     - 3.683
     - 9.196
     -
     - model against the extracted mux4 and outbuf
     - missed on the schematic
   * - Model against the transistors after fast settle, 0.5 to 2 ms after the step
     - at most 2
     - mV
     - 0.1064
     - 0.07512
     - 0.1133
     -
     - model against the extracted channel, tune_dac, bias and mux4
     - met on the schematic
   * - The same with the fitted residual left out or doubled, the smaller
     - at least 2
     - mV
     - 23.18
     - 15.98
     - 35.06
     -
     - model against the extracted channel, tune_dac, bias and mux4
     - met on the schematic
   * - Overshoot of the buffer's rising step over its settled level
     - at most 2
     - mV
     - 0.006381
     - 0.004718
     - 0.04695
     -
     - extracted bias, mux4 and outbuf
     - met

.. end of results table of signoff/selkie.toml

The gain of the drawn channel alone, simulated from its extraction with its
bias made from kit devices in the deck, is in the CI run of
signoff/channel.toml.

.. results table of signoff/channel.toml: generated by scripts/results_table.py, do not edit

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt
     - slow_cold
     - fast_hot
     - Mismatch
     - Netlist
     - Status
   * - Gain at 1 kHz, extracted channel
     - at least 39, at most 40.5
     - dB
     - 39.88
     - 39.86
     - 39.89
     -
     - extracted channel
     - met
   * - OUT 1 ms after a 300 mV electrode step with fast settle, from its level before
     - at least -50, at most 50
     - mV
     - 23.98
     - 17.05
     - 24.26
     -
     - extracted channel
     - met
   * - Lowest OUT after FS falls
     - at least 0.45
     - V
     - 0.6083
     - 0.6076
     - 0.6085
     -
     - extracted channel
     - met
   * - Highest OUT after FS falls
     - at most 0.95
     - V
     - 0.7701
     - 0.7634
     - 0.7816
     -
     - extracted channel
     - met
   * - OUT 1 ms after the same step with FS held low, from its level before
     - at least 50
     - mV
     - 724
     - 504
     - 942
     -
     - extracted channel
     - met
   * - OUT 1 ms after a fast-settle pulse with no step, from its level before
     - at least -50, at most 50
     - mV
     - 22.6
     - 15.51
     - 23.05
     -
     - extracted channel
     - met
   * - Lowest OUT after FS falls, no step
     - at least 0.45
     - V
     - 0.6083
     - 0.6076
     - 0.6085
     -
     - extracted channel
     - met
   * - Highest OUT after FS falls, no step
     - at most 0.95
     - V
     - 0.7701
     - 0.7634
     - 0.7816
     -
     - extracted channel
     - met
   * - OUT 0.9 ms after FS falls at power-up with FS high, from its operating point
     - at least -50, at most 50
     - mV
     - 25.33
     - 18.56
     - 25.45
     -
     - extracted channel
     - met
   * - Lowest OUT after FS falls, power-up with FS high
     - at least 0.45
     - V
     - 0.6083
     - 0.6081
     - 0.6085
     -
     - extracted channel
     - met
   * - Highest OUT after FS falls, power-up with FS high
     - at most 0.95
     - V
     - 0.7701
     - 0.7634
     - 0.7816
     -
     - extracted channel
     - met
   * - VTUNE's largest move from its level, 10 us after FS falls to the end
     - at most 0.1
     - mV
     - 0.02319
     - 0.01886
     - 0.01774
     -
     - extracted channel
     - met
   * - VBN's largest move from its level, 10 us after FS falls to the end
     - at most 1
     - mV
     - 0.1161
     - 0.08495
     - 0.1125
     -
     - extracted channel
     - met
   * - OUT peak to peak over the last 20 us of fast settle
     - at most 1
     - mV
     - 0.0002
     - 0.0002
     - 0.0002
     -
     - extracted channel
     - met
   * - Phase margin with the reset closed, from the electrode and from 0 Ohm
     - at least 45
     - deg
     - 69.34 to 101.3
     - 55.64 to 84.43
     - 67.83 to 80.85
     -
     - extracted channel
     - met
   * - On-resistance of the reset at VREF
     - at most 1
     - kOhm
     - 0.3461
     - 0.6134
     - 0.2652
     -
     - extracted channel
     - met

.. end of results table of signoff/channel.toml

The drawn tune generator and buffer are signed off on their own rows in the
CI run of signoff/periphery.toml, which lists all five drawn blocks and
checks each one's DRC, LVS, extraction and area.

.. results table of signoff/periphery.toml: generated by scripts/results_table.py, do not edit

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt
     - slow_cold
     - fast_hot
     - Mismatch
     - Netlist
     - Status
   * - Largest ratio of adjacent codes between the 12 Hz and 200 Hz codes, drawn tune generator
     - at most 1.6
     -
     - 1.426
     - 1.471
     - 1.529
     -
     - extracted channel, tune_dac, bias and mux4
     - met
   * - Phase margin of the output buffer into the 10 pF lead, drawn buffer
     - at least 60
     - deg
     - 85.89
     - 89.36
     - 81.8
     -
     - extracted channel, tune_dac, bias, mux4 and outbuf
     - met
   * - Leakage of the open reset at SUM, SUM and OUT at VREF
     - at least -1.5, at most 1.5
     - fA
     -
     -
     - 0.003469 to 0.003469
     -
     - schematic of the reset switch alone, kit devices at its drawn sizes
     - met
   * - tune_step with SUM 1.5 mV above the reset's p-well
     - at most 1.6
     -
     -
     -
     - 1.54 to 1.541
     -
     - extracted channel, tune_dac, bias and mux4
     - met
   * - tune_step with SUM 1.5 mV below the reset's p-well
     - at most 1.6
     -
     -
     -
     - 1.518 to 1.519
     -
     - extracted channel, tune_dac, bias and mux4
     - met
   * - Overshoot of the drawn buffer's rising step over its settled level
     - at most 2
     - mV
     - 0.006381
     - 0.004718
     - 0.04695
     -
     - extracted bias, mux4 and outbuf
     - met

.. end of results table of signoff/periphery.toml

Note the following about these figures.

- The noise rows are .noise analyses of one channel with its mux gate
  closed, referred to the source ahead of the electrode. The electrode's
  10 kOhm is noiseless in them, because they bind the amplifier's own
  noise. The noise bench prints a second figure from 100 Hz to 10 kHz with
  that resistor noisy (noise.vin_electrode_uvrms), given in section 6.
- The crosstalk, chain gain and power rows come from one transient of the
  whole circuit with the sequencer in d_cosim. ngspice's devices are silent
  in a transient, so these runs hold no noise.
- The model rows compare the model's f_lc with the transistors' at the
  three codes nearest 12 Hz, 50 Hz and 200 Hz, and the model's multiplexer
  and buffer with three mux4 and outbuf transients over whole windows
  after each enable and in each dead phase (section 8.6).
- The buffer's overshoot row is the project's own. It bounds the rising
  step's excursion above its settled level to 2 mV, which the load's slew
  rule in the buffer keeps at every corner.
- The tail headroom row is the project's own. Its bound, 0.19 V, is the
  tail's vdsat at slow_cold (0.137 V, schematic) plus 50 mV.
- The 4 mVpp THD row is a stretch row. It is met at every corner since the
  output follower's body moved onto OUT, which leaves the output room to
  swing above the DC that the stack's rectification lifts.

5 Tuning
========

The largest step between adjacent codes from 12 Hz to 200 Hz is 1.426,
1.471 and 1.529 at tt, slow_cold and fast_hot (tune_step row of section 4,
extracted blocks). Junction leakage at the
summing node must be carried by the stack in its saturating direction, so
every code's f_lc falls by a constant c = (I_A + I_M/2)/(U_T 2 pi Cf), where
I_A leaves the summing node and I_M the stack's middle node. Codes whose
forward current does not exceed that leakage have no operating point in
range, and their output rails high. The table below gives every code at
each corner from the tune bench, and marks the codes that rail, those whose
f_lc lies below the sweep's 0.1 Hz start, and those whose f_lc is so high
that 1 kHz no longer lies in their pass band, so that no cutoff is measured
against it.

.. include:: datasheet_tables.rst
   :end-before: .. noise estimate

.. figure:: plot_tune.png

   f_lc against code at the three corners (tune bench of the CI run,
   extracted channel, tune generator, bias and mux4).

.. figure:: plot_gain.png

   Gain against frequency at six codes (ac bench of the CI run at tt,
   extracted channel, tune generator, bias and mux4).

6 Noise
=======

The binding noise figure (section 4) is integrated from 100 Hz to 10 kHz.
Once the multiplexer samples each channel at 30 kS/s, the channel's noise
above 15 kHz folds into the band. ngspice has no periodic noise analysis, so
the figure at the lead below is an estimate from the channel's .noise
analysis: its output noise from 100 Hz to 100 kHz (the end of the sweep) is
integrated, all of it taken as folded into the first Nyquist band, and
referred to the input by the gain at 1 kHz. The buffer's and the switches'
own noise is not in it.

The binding figure leaves the electrode's 10 kOhm noiseless. With it noisy,
the noise bench of the CI run gives 5.94, 6.06 and 5.98 uVrms from 100 Hz
to 10 kHz at tt, slow_cold and fast_hot (noise.vin_electrode_uvrms,
extracted blocks), against 5.80, 5.94 and 5.82 uVrms without it. The
resistor adds about 1.28 uVrms in quadrature.

.. include:: datasheet_tables.rst
   :start-after: .. noise estimate

.. figure:: plot_noise.png

   Input-referred noise density at tt (band run of the model bench in the
   CI run, extracted channel, tune generator, bias and mux4).

7 Multiplexer timing
====================

The sequencer counts CLK modulo 32. Bits [4:3] give the channel and bits
[2:0] the phase within its slot, and phase 0 is the dead phase in which
every enable is low. The enables and SYNC are flip-flop outputs. The timing
below follows from the RTL at the nominal 960 kHz clock, and the logic bench
checks it clock by clock.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - slot
     - 8 clocks, 8.33 us
   * - frame
     - 4 slots, 33.3 us
   * - dead phase
     - 1 clock, 1.04 us, every enable low
   * - enable high
     - 7 clocks, 7.29 us
   * - sample point
     - 5.56 us after the slot starts (two thirds), 4.51 us after the enable rises
   * - SYNC
     - high for the whole slot of channel 0
   * - after RST_N rises
     - the first clock starts channel 0's slot with its enable high

The logic bench (logic.failures) checks this sequence over 300 frames, and
the reset test (logic.unknown_outputs) releases reset at 24 seeded points,
mid-slot and near clock edges among them, both in Icarus. The flow takes
the sequencer through the stock OpenROAD flow on sky130_fd_sc_hd, timed at
ss_100C_1v60 and ff_n40C_1v95 with a 5 % derate. Their figures are rows of
section 4.

.. figure:: plot_frame.png

   OUT and SYNC over two frames at tt, with the sample points marked (system
   bench of the CI run, whole circuit on transistors, every block extracted).

8 Real-number model
===================

model/selkie_model.sv holds one recording channel (selkie_channel) and the
multiplexer with the lead buffer (selkie_mux) in real-number
SystemVerilog. It runs in Icarus (iverilog -g2012) and in Verilator, and a
package (selkie_fit) reads the fit file for both modules.

The channel's stack follows
I = I_F/N (exp(-(V_SUM - V_S0)/U_T) - exp(-(V_OUT - V_S0)/U_T)), with the
leakage I_A + I_M/2 leaving the summing node, so a falling input is limited
by the stack's forward current as on the transistors. The OTA holds SUM
until OUT reaches a rail, after which SUM moves with the charge. The stack
and the OTA's bandwidth form one loop whose two poles sum to 2 pi f_pole,
so the model places the stack's pole at the lower root, G/Cf divided by
1 - w_low/(2 pi f_pole), and the upper pole at the rest of the sum. The
input-referred noise has a white part and a 1/f part from a seeded
generator.

In the multiplexer MUXOUT follows the closed gate. When the last gate
opens, MUXOUT holds its level shifted by the charge that the gates release,
a cubic in the level about 0.6 V. OUT falls toward MUXOUT at once and rises
toward it after a delay, slewing while its error exceeds the slew rate
times the time constant and settling exponentially below that, with
separate rising and falling values of both. Two closed gates give the mean
of their channels. The held charge is fitted from 0.25 V to the channel's
high rail at the corner (1.32 V at tt, 1.10 V at slow_cold, 1.55 V at
fast_hot), and the settling from steps that rise to at most 0.95 V, the
top of the buffer's specified range at OUT. The model holds within those
ranges. Below 0.25 V the cubic is extrapolated, and rising steps above
0.95 V settle more slowly on the transistors at slow_cold than in the
model.

8.1 Ports
---------

The ports of the two modules are listed below. Voltages are in volts.

.. list-table::
   :header-rows: 1

   * - Module
     - Port
     - Direction
     - Type
     - Function
   * - selkie_channel
     - rst_n
     - input
     - logic
     - Low holds vout at V_S0. The first model step with rst_n high settles
       the channel at the code then on code (section 8.4).
   * - selkie_channel
     - fs
     - input
     - logic
     - Fast settle. High holds vout at reset_level. At its fall vout steps
       to reset_level + reset_residual and then follows the stack.
   * - selkie_channel
     - vin
     - input
     - real
     - Input node IN, behind the electrode
   * - selkie_channel
     - code
     - input
     - logic [4:0]
     - TUNE code
   * - selkie_channel
     - vout
     - output
     - real
     - Channel output
   * - selkie_mux
     - ch0 to ch3
     - input
     - real
     - Channel outputs
   * - selkie_mux
     - en
     - input
     - logic [3:0]
     - Enables. A gate is closed only while its bit is 1.
   * - selkie_mux
     - muxout
     - output
     - real
     - MUXOUT, the buffer's input
   * - selkie_mux
     - out
     - output
     - real
     - OUT on the lead

8.2 Parameters and plusargs
---------------------------

Both modules take the fit file named by PARAMS, or by the plusarg
+selkie_params=PATH, which overrides PARAMS in every instance. Their
parameters are listed below.

.. list-table::
   :header-rows: 1

   * - Module
     - Parameter
     - Default
     - Function
   * - both
     - PARAMS
     - selkie_fit.txt
     - Fit file
   * - selkie_channel
     - STEP_NS
     - 1000.0
     - Time step in ns
   * - selkie_channel
     - SEED
     - 1
     - Seed of the noise generator
   * - selkie_channel
     - NOISE
     - 1
     - 0 makes the channel silent, as the transistors are in a transient
   * - selkie_mux
     - STEP_NS
     - 10.0
     - Time step in ns. The rising delay is rounded to whole steps, so
       1 ns is used where OUT is compared within the first microsecond of
       a slot. The delay line is sized from the fitted delay, so any delay
       runs at any step.

8.3 Fit file
------------

The fit file is text with one key and one number on each line. Lines whose
first word starts with # are comments. Every key must appear exactly once,
and the loader stops the simulation with $fatal and the key's name on a key
that is missing, repeated or unknown, on a line that is not one key and one
number, and on a value outside the range below. The keys are listed below.

.. list-table::
   :header-rows: 1

   * - Key
     - Unit
     - Range
     - Meaning
   * - ut
     - V
     - positive
     - Thermal voltage at the corner
   * - cin
     - F
     - positive
     - Input capacitance, IN to SUM
   * - cf
     - F
     - positive
     - Feedback capacitance, cin over the mid-band gain
   * - i_leak
     - A
     -
     - Leakage I_A + I_M/2 leaving SUM
   * - v_s0
     - V
     -
     - Summing-node voltage
   * - rail_high, rail_low
     - V
     - rail_high above rail_low
     - Output rails
   * - f_pole
     - Hz
     - positive
     - Sum of the loop's two poles over 2 pi, the upper pole at low codes
   * - noise_white, noise_flicker
     - V^2/Hz, V^2
     - not negative
     - Input noise density white + flicker/f
   * - mux_tau_rise, mux_tau_fall
     - s
     - positive
     - Settling time constants of OUT
   * - mux_slew_rise, mux_slew_fall
     - V/s
     - positive
     - Slew rates of OUT
   * - mux_delay_rise
     - s
     - not negative
     - Delay from a rising MUXOUT to OUT
   * - mux_hold, mux_hold_gain, mux_hold_curve, mux_hold_cube
     - V, V/V, V/V^2, V/V^3
     -
     - Shift of the held MUXOUT, h0 + h1 x + h2 x^2 + h3 x^3 with x its
       level less 0.6 V
   * - reset_level
     - V
     - between rail_low and rail_high
     - OUT while fs is high, VREF plus the channel's offset
   * - reset_residual
     - V
     -
     - Step of OUT at the fall of fs, from the switch's charge
   * - vtune_00 to vtune_31
     - V
     -
     - VTUNE at each code
   * - stack_vg_K, stack_ln_i_K
     - V, ln(A)
     - rows from 0, at least 2, gate voltage rising
     - Stack forward current I_F/N against gate voltage at V_S0

The fits of the three locked corners are kept as model/selkie_fit_tt.txt,
model/selkie_fit_slow_cold.txt and model/selkie_fit_fast_hot.txt. They are
generated files, each headed with the run that wrote it, and
``make model-fits`` writes them again from the model bench.

8.4 Settling and reset
----------------------

The channel finds its operating point only at the first model step after
rst_n rises, and only on the code present then. A testbench therefore sets
TUNE before it releases rst_n. A code with an X or Z bit while rst_n is high
stops the simulation with $fatal in a four-state simulator such as Icarus.
Verilator has no unknown values and reads an unset code as 0, so there the
order of TUNE and rst_n is the testbench's to keep. With that order both
simulators give the same output to the last digit (tests/test_model_settle.py
sets TUNE unknown during reset and known before release, in both). To settle
again at the present code, rst_n is pulsed low for at least one model step.
A code that changes without a reset is followed through the stack's own slow
transient, as on the transistors. An undriven rst_n holds the channel in
reset.

With fs high out of reset the output sits at reset_level and the stack is
shorted, so an input step moves nothing. At the fall of fs the output steps
to reset_level + reset_residual and then follows the stack. An X or Z on fs
while rst_n is high stops the simulation with $fatal in Icarus, as an
unknown code does, and tests/test_model_fs.py shows Icarus and Verilator
giving the same output through a fast-settle pulse.

8.5 Fit
-------

The model bench fits the model at each corner from runs of its blocks:
VTUNE at every code from the tune generator, the stack's conductance against
gate voltage from the pseudo-resistor alone (its currents 5 mV above and
below the summing node's voltage), the leakage and the summing node's
voltage from the channel's operating points at every code, and Cin, Cf,
the upper cutoff, the noise density and the two rails from an .ac, a .noise
and two operating points of the channel. No f_lc of the channel enters the
fit.

Cin is the input's capacitance measured through the electrode's series
resistor at 100 Hz, less the capacitors that the extracted netlist places
from IN to nets other than SUM. The one to OUT carries the gain times its
own current, so 7.15 fF of it reads as 0.72 pF, and with 206 fF to VSS it
would make Cin and Cf read 4 % high and the model's f_lc 4 % low. Cf is Cin
over the peak of V(OUT)/V(IN).

The multiplexer is fitted from two 26 us transients of mux4 and outbuf in
the bench's own deck (benches/model/mux.sp). Each channel output is a
source behind 30 kOhm with its 25 fF wire, the enables have 0.15 ns edges
and the sequencer's timing, and the lead is 10 pF in parallel with 1 MOhm.
The four slots of the first hold 0.45, 0.95, 0.25 and 0.70 V, and those of
the second the channel's high rail at the corner (from the channel's own
operating point in the same bench), 0.55, 0.95 and 0.40 V. The held-level
shift is first a cubic through the eight dead phases, and then every
parameter, the rising delay, the time constants, the slew rates and the
held charge's four coefficients, is fitted at once by least squares on OUT
over the first 2 us of each slot and every dead phase of both.

8.6 Model against the transistors
---------------------------------

The model is compared with the extracted channel's f_lc at every usable code
(output DC in range) whose f_lc lies between 12 Hz and 200 Hz, and with
three mux4 and outbuf transients on the extracted blocks: the two that it
was fitted to, and a third whose slots hold 0.30, 0.90, 0.35 and 0.60 V,
levels that the fit never reads. The multiplexer's figure is the worst RMS
difference of OUT over the windows from 0.1 us to 2 us after each enable
rises and over each dead phase (model.mux_error_mv). The model bench also
runs the model with each of its nine fitted multiplexer parameters alone
doubled and then halved, and prints the least of those eighteen figures
(model.mux_perturbed_min_mv). Both are rows of the project's own with a
limit of 6 mV, the first at most and the second at least, so that a model
that meets the first at a corner also sees each parameter there. The
model's crosstalk is taken as the system bench takes it, from four tones at
code 8 through the model's four channels, the sequencer's RTL and the
multiplexer. The table gives the model bench's figures from the runs that
wrote the fit files of section 8.3 (``make model-fits``: extracted channel,
tune generator, bias, mux4 and outbuf, with the pseudo-resistor's own sweep
on its schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - f_lc error at the codes nearest 12, 50 and 200 Hz (model.flc_error_pct)
     - %
     - at most 15
     - 1.38
     - 1.50
     - 3.09
   * - worst f_lc error over the usable codes from 12 to 200 Hz
       (model.flc_worst_error_pct)
     - %
     -
     - 1.33
     - 1.51
     - 3.09
   * - codes in that span (model.flc_span_codes)
     -
     -
     - 8
     - 7
     - 9
   * - OUT against the three transients, worst window RMS
       (model.mux_error_mv)
     - mV
     - at most 6
     - 3.55
     - 3.70
     - 5.33
   * - the same with one parameter doubled or halved, least of eighteen
       (model.mux_perturbed_min_mv)
     - mV
     - at least 6
     - 7.03
     - 3.68 (missed)
     - 9.20
   * - rising delay
     - ns
     -
     - 34.9
     - 21.7
     - 50.7
   * - rising, falling time constant
     - ns
     -
     - 156.0, 234.5
     - 197.9, 260.4
     - 119.0, 233.2
   * - rising, falling slew rate
     - V/us
     -
     - 0.554, 0.615
     - 0.504, 0.560
     - 0.608, 0.683
   * - held MUXOUT shift at 0.45 V and 0.95 V
     - mV
     -
     - -20.3, +3.4
     - -15.9, -2.5
     - -22.3, +11.9
   * - transient's distance from its final value at the sample point
       (model.mux_sample_residual_uv)
     - uV
     -
     - 0.068
     - 0.135
     - 0.025
   * - crosstalk of the model (model.crosstalk_pct)
     - %
     -
     - 0.040
     - 0.022
     - 0.101

Over the span the model reads 0.9 to 1.5 % high at tt and slow_cold. At
fast_hot it reads from 3.1 % low at 13.1 Hz, where the leakage takes a
quarter of the stack's current, to 0.3 % high. At slow_cold the held
charge's cubic term fits to -3.7 mV/V3 and the rising delay to 21.7 ns, and
doubling or halving either leaves the figure between 3.68 and 4.58 mV,
under the limit that the fitted model needs at fast_hot. That row is open,
with its attempts recorded in the document Design failures, section 10.7.
tests/test_model_mux.py runs the model in Icarus against the three tt
transients with every parameter doubled and halved, and each of the
eighteen reads above 6 mV there.

The multiplexer settles to within 0.14 uV by the sample point, and a run
with a tone on one channel alone leaves nothing in the other channels'
samples. The model's crosstalk figure is therefore the residue of the tone
fit itself: the stack's rectification lifts each channel's DC with the
high-pass time constant, and the quadratic baseline leaves part of that
drift in the tone columns. It grows with the cutoff (0.04 % at code 8 and
0.5 % at code 13 on the tt fit). That the transistors' figure lies in the
same range at the same code suggests the same residue there.

.. figure:: plot_record.png

   Two seconds of spikes on a drifting 300 mV baseline, through four model
   channels, the sequencer and the model multiplexer (``make record``,
   model and multiplexer fitted at tt, code 13). The baseline drifts by
   1 mV at 0.5 Hz, at most 3.1 mV/s, below the stack's limit of about
   16 mV/s at the 10 Hz code. The record took 9.83 s on one thread with
   Verilator.

9 Step recovery
===============

When the electrode falls, the stack can return the charge only at its
forward current, so the output sits at its high rail until SUM has been
pulled back. ``make step`` applies a falling 300 mV electrode step (10 us
edge) at the code nearest 10 Hz and reports the time until the output is
back within 10 mV of its DC before the step. The transistor runs simulate
the extracted channel, tune generator, bias and mux4 (runs/step.toml), and the
model runs use the model fitted by the model bench at the same corner and
code.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code (f_lc)
     - Netlist
     - Recovery
     - Rail
   * - tt
     - 13 (10.8 Hz)
     - extracted
     - 1.76 s
     - 1.325 V
   * - tt
     - 13
     - model
     - 1.87 s
     - 1.324 V
   * - slow_cold
     - 16 (11.8 Hz)
     - extracted
     - 1.54 s
     - 1.104 V
   * - slow_cold
     - 16
     - model
     - 1.62 s
     - 1.104 V

A linear high-pass at the same f_lc would recover in about 90 ms. The
figures come from one ``make step`` run of this revision (1.763 s, 1.873 s,
1.539 s and 1.616 s in the order of the table), with the follower's body on
OUT, which lets the output rail sit higher than with its body on VSS
(1.325 V in place of 1.160 V at tt). The model reads 6 % long at tt and 5 %
long at slow_cold.

9.1 Fast settle
---------------

While FS is high, every channel closes a reset switch from SUM to OUT
across Cf. The OTA then holds SUM and OUT together at VREF plus its own
offset, and Cf is discharged. The reset loop runs at unity feedback, so
three parts of the channel serve it. The OTA's second stage carries 2 uA in
two copies of its 1 uA device for good, a second 54 um by 54 um Cm
(cap_mim_m3_2, stacked over Cm) is switched in while FS is high, and the
follower's sink is boosted by about 20 uA. At the fall of FS the switch
opens at once and the boost fades over about 10 us.

The switch is two 2/0.15 nfet fingers with SUM on their shared middle
diffusion, in their own p-well on VREF inside a deep n-well on VDD. In
normal operation SUM sits within the OTA's offset of VREF, so the
switch's junction at SUM is at about zero bias and adds almost nothing to
the stack's leakage. With its body on VSS the same switch would add about
12 Hz to the low cutoff at fast_hot (a plan review's run on the extracted
channel, Design review, section 3, P13).

The rows of the project's own below run on the extracted channel alone
(signoff/channel.toml, bias from kit devices, tune voltage nearest 10 Hz in
9 mV steps), at every corner. A falling 300 mV electrode step is applied,
FS is high for 100 us from 1 us after it, and OUT 1 ms after the step is
compared with its level before the step. The same run with no step judges
the release alone, with FS held low it shows that the mode is needed, and
with the supplies, VREF and IBIAS rising from zero over 20 us while FS is
already high it judges power-up in the mode (FS then falls 211 us after the
start). Their figures are in the channel table of section 4.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
   * - fs_recovery, fs_release
     - within 50 mV (0.5 mV at the input)
     - OUT 1 ms after the step, from its level before
   * - fs_recovery_low, fs_recovery_high, fs_release_low, fs_release_high
     - 0.45 V to 0.95 V
     - OUT after FS falls, the range that mux4 and outbuf are specified for
   * - fs_powerup, fs_powerup_low, fs_powerup_high
     - within 50 mV, and 0.45 V to 0.95 V
     - OUT 0.9 ms after FS falls at power-up with FS high, from the
       channel's operating point, and its range after FS falls
   * - fs_recovery_needs_mode
     - at least 50 mV
     - the same step with FS held low
   * - fs_vtune, fs_vbn
     - at most 0.1 mV and 1 mV
     - largest move of VTUNE and of VBN from 10 us after FS falls, the
       lines that every channel, the tune generator and the buffer share
   * - fs_ripple
     - at most 1 mV
     - OUT peak to peak over the last 20 us of the reset
   * - fs_loop_margin
     - at least 45 degrees
     - reset loop margin at the first unity crossing, phase unwrapped, from
       the electrode and from 0 Ohm
   * - fs_switch_ron
     - at most 1 kOhm
     - on-resistance of the closed reset at VREF

In the CI run OUT stands 17.0 to 24.3 mV above its level 1 ms after the
step (15.5 to 23.0 mV with no step), from the switch's charge on Cf, and
that residual then decays through the stack. When FS falls the fading
boost lifts OUT to 0.76 to 0.78 V for some tens of microseconds. At
power-up with FS high OUT stands 18.6 to 25.4 mV off its operating point.
With FS held low OUT is still 504 to 942 mV off at 1 ms. From 10 us after
FS falls VTUNE moves by at most 0.023 mV and VBN by at most 0.116 mV. The reset loop's margin is
55.6 to 69.3 degrees from 0 Ohm and 80.9 to 101.3 degrees from the
electrode. ``make step`` also runs the fast-settle bench at tt and
slow_cold and reports the time until OUT is back within 50 mV of its level
for good: 0.143 ms at both corners (its fast-settle part, run at f88d0ef,
extracted channel), against 1.76 s and 1.54 s to within 10 mV without fast
settle (table above).

.. image:: plot_fast_settle.png

The plot (written from the fs_step runs of the CI run) shows OUT at tt with
FS high for 100 us and with FS held low.

The on-resistance of the closed switch, with SUM and OUT both at the level
given and its p-well there too, is listed below (fs_switch bench of the CI
run, extracted channel). SUM and OUT meet at VREF, 0.6 V, while the reset
is closed. At slow_cold the nfet passes 1 kOhm above about 0.7 V, where a
pfet beside it would carry the reset. No pfet was drawn, because the reset
meets no such level. After an electrode step one end of the switch sits
low, where the nfet conducts well, and both steps, falling and rising,
recover (rising step at slow_cold and fast_hot, schematic channel).

.. list-table::
   :header-rows: 1

   * - Level
     - tt
     - slow_cold
     - fast_hot
   * - 0.3 V
     - 0.238 kOhm
     - 0.305 kOhm
     - 0.210 kOhm
   * - 0.4 V
     - 0.263 kOhm
     - 0.359 kOhm
     - 0.224 kOhm
   * - 0.5 V
     - 0.297 kOhm
     - 0.447 kOhm
     - 0.242 kOhm
   * - 0.6 V
     - 0.346 kOhm
     - 0.613 kOhm
     - 0.265 kOhm
   * - 0.7 V
     - 0.425 kOhm
     - 1.013 kOhm
     - 0.297 kOhm
   * - 0.8 V
     - 0.568 kOhm
     - 2.432 kOhm
     - 0.344 kOhm
   * - 0.9 V
     - 0.892 kOhm
     - 10.07 kOhm
     - 0.416 kOhm

The open switch's leakage is measured on the switch alone, with the drawn
sizes and kit devices, at fast_hot at 1.62 V and 1.98 V (reset_leakage
bench of signoff/periphery.toml). With SUM and OUT at VREF it is
0.003 fA. With SUM 1.5 mV above or below its p-well (the OTA's offset at
3 sigma) it is 5.70 fA and -5.92 fA (out of SUM), and with OUT at 0.45 V
3.19 fA, the same at both supplies. The same bench runs the tune sweep again on the extracted
channel, tune generator, bias and mux4 with the switch's p-well held
1.5 mV either side of SUM, and tune_step reads 1.540 with SUM above the
well and 1.518 with SUM below it at 1.98 V (1.541 and 1.519 at 1.62 V),
against its limit of 1.6 and 1.529 with no offset (tune_step row).

The model gains the input fs (section 8): while it is high the output is
reset_level, and at its fall the output steps by reset_residual and then
follows the stack. The model bench fits both from a transient of the
channel with the chip's tune generator and bias at each corner, and the
rows model_fs (at most 2 mV) and model_fs_sensitivity (at least 2 mV with
the residual left out or doubled) compare the model's OUT with the
transistors' 0.5, 1 and 2 ms after the step. The kick at release is not
modelled, because it has faded about 150 us after release.

10 Layout
=========

Every analog block is drawn by a short klayout.db script under layout/,
reusing the primitives of layout/devices.py, and ``make layout`` writes
one GDS a block. In the CI run of signoff/periphery.toml all five are clean
in Magic DRC with the kit's full rules and in the KLayout deck, match their
schematics in netgen and are extracted for every bench. Those decks run
neither antenna nor density rules, and neither codes capm.10, so
``make layout`` also runs checks of the project's own on every GDS. Their
results on the drawn blocks are given below. Density rules are not
checked.

.. list-table::
   :header-rows: 1

   * - Check
     - Checks
     - Result
   * - layout/capm_check.py
     - no nwell, diff, tap, poly, li or met1 shape overlaps a capm without
       lying wholly inside it (capm.10)
     - no shape straddles a capm and none lies under one, in every block
   * - layout/antenna_check.py
     - Magic's antennacheck with the kit's rules
     - no violation in any block
   * - layout/cover_report.py
     - share of the channel's stack diffusion and of 5 um around it under
       metal
     - 100 %
   * - layout/cut_report.py
     - cuts on every connection of each block's output and of the shared
       bias lines
     - at least 2 on every connection of SUM and OUT (channel), VTUNE
       (tune_dac), VBP and VBN (bias), OUT (mux4), and OUT, INP and INN
       (outbuf), where OUT of the buffer has at least 4 (``make layout``
       of the CI run)

Every block is drawn for the macro's floorplan, in which the four channels
stand in one row above a routing channel and the other blocks lie in a
strip under it. Signal and bias pins are met2 shapes on the edge that faces
the routing channel (the channel's bottom edge, the other blocks' top
edge), the channel's IN alone lies on its top edge, VDD and VSS are met1
straps from the left edge to the right, and every other net keeps at least
1 um, its n-well at least 0.64 um and any capm at least 1.5 um from the
boundary. ``make abut`` (run by CI) places the channel beside itself and
beside its mirror image and runs signoff's DRC on each pair, and both
pass. The areas below are the bounding boxes
measured by the CI run of signoff/periphery.toml (BLOCK.area_um2), each held
to its budget by a goal of that configuration.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
     - Budget
   * - channel
     - 141.0 um by 209.5 um
     - 29 540 um2
     - 30 000 um2
   * - tune_dac
     - 98.0 um by 48.3 um
     - 4 733 um2
     - 6 000 um2
   * - outbuf
     - 89.45 um by 51.0 um
     - 4 562 um2
     - 5 000 um2
   * - bias
     - 53.4 um by 27.0 um
     - 1 442 um2
     - 2 500 um2
   * - mux4
     - 18.7 um by 9.1 um
     - 170 um2
     - 800 um2

10.1 Channel
------------

The channel is drawn by layout/channel.py, with the OTA from layout/ota.py
and the capacitor array from layout/capacitors.py.

The array holds Cf at the centre of an 11 by 11 core, with the 100 Cin
units and 20 corner dummies around it, and a strip of narrow dummy units
1.2 um wide all around, which gives every Cin unit and Cf the same
neighbours, straps and plate edges. The OTA below the array has the Miller
capacitor on the left, a column of the small devices beside it and the
common-centroid input pair on the right. The reset's second Miller
capacitor, a cap_mim_m3_2 of 54 um by 54 um, is stacked over the first on
its met4 plate, so it takes no area, and the doubled second stage, the
follower's boost and the reset's drive sit beside them. Nothing lies under
any capm. The output follower sits in an isolated p-well inside a deep
n-well whose n-well ring is on VDD, and its p-well tap is on OUT. The reset
switch, two fingers with SUM on their shared middle diffusion, sits in the
band above the pair in an isolated p-well of its own, tapped to VREF, in
its own deep n-well. The pseudo-resistor
lies in the band between the OTA and the array, inside a p+ ring on VSS and
an n-well ring on VDD, under a plain met3 plate on VSS that reaches 5 um
beyond its diffusion, and its SUM, OUT and VTUNE wires leave on met2 under
the plate. SUM comes down from the array next to the plate and falls onto
the INN pin of the OTA, and OUT runs on the other side of the stack, so no
SUM wire runs beside an OUT wire. The extracted netlist keeps every MIM
unit as its own device.

The cell measures 141.0 um by 209.5 um, 29 540 um2 (channel.area_um2 of
the channel configuration's run, held to at most 30 000 um2 by its goal).
OUT, VTUNE, VREF, VBP, VBN and FS are met2 pins on the bottom edge, IN is a
met2 pin on the top edge, and VDD and VSS are met1 straps along the bottom.
Its parts, measured from the GDS, are listed below.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Area
   * - capacitor array
     - 137.0 um by 140.2 um
     - 19 207 um2, of which 12 100 um2 is capacitor (100 Cin units, Cf and
       20 corner dummies), 5 216 um2 the 2 um gaps and the two 3.6 um gaps
       beside Cf's row, and 1 891 um2 the dummy strip
   * - OTA, with the supply straps
     - 139.0 um by 58.4 um
     - 8 118 um2, about a third of it the two stacked Miller capacitors
   * - band of the stack and the reset
     - 9.7 um high
     - 1 368 um2, set by the 5 um of plate around the stack's diffusion

The width is the OTA's. The ring of 48 full dummy units of the first
drawing took about 6 900 um2, where the strip takes 1 891 um2.

.. figure:: channel_layout.png

   The drawn channel (scripts/layout_png.py from build/layout/channel.gds).

10.2 Tune generator
-------------------

The string is one row of 62 identical res_high_po segments of 0.69 um by
16 um on a 1.5 um pitch, joined head to head in li, with a dummy segment on
VSS at each end, so that tap k stays at (15 + k)/62 of VREF whatever the
sheet resistance. The taps reach the string's top edge in order, one every
1.5 um, and the first of the five switch rows sits on them, with the bit
inverters at the left end of each row. The replica has the geometry of one
device of the channel's stack (w 1 um, l 2 um, its gate across a 1 um high
diffusion), and it sits under the VTUNE end of the row of 20 feed pfets,
which share one n-well on VDD. VTUNE runs about 9 um at the right-hand end
of the cell, more than 40 um from the TUNE lines. Every net beside it is
quiet: its largest couplings are 1.05 fF to VSS, 0.58 fF to VBP, 0.40 fF to
VREF and 0.35 fF to VDD, and no switching net reaches it inside the cell
(``signoff extract signoff/periphery.toml tune_dac``). Its track between VSS
shields, past the clock and enable lines, belongs to the macro.

.. figure:: tune_dac_layout.png

   The drawn tune generator (scripts/layout_png.py from
   build/layout/tune_dac.gds).

10.3 Output buffer
------------------

The buffer is drawn as the open-loop amplifier, with INN as a pin, and the
unity-gain tie is made at its instance. The 48 um by 48 um compensation
capacitor fills the left of the cell with nothing under it. Beside it, from
the VSS strap up, lie the ten 8/1 nfet units in one row (the mirror in the
middle of the eight driver units), the input pair as four 5 um fingers a
side in the order AABBBBAA between two dummies, in its own n-well on the
tail, and the fifteen 4/4 pfet units of the tail and the load in three rows
of five, each with a tail unit in its middle. Extraction adds 194 fF between
OUT and the capacitor's top plate, the met4 over met3 overlap of the
capacitor, about 4 % of it (``signoff extract signoff/periphery.toml
outbuf``, the netlist that every bench simulates).

.. figure:: outbuf_layout.png

   The drawn output buffer (scripts/layout_png.py from
   build/layout/outbuf.gds).

10.4 Bias and multiplexer
-------------------------

The bias block places its 20 um by 20 um filter capacitor, the 130 um
filter resistor as ten straight 13 um segments joined in li, the two 4/4
pfets side by side in one n-well and the nfet diode under them. The
multiplexer repeats one gate cell, a transmission gate with its enable
inverter, four times on a 4 um pitch, with OUT on a met2 bus under the
nfets. Each gate's OUT line runs to the top edge and the riser stands one
pitch left of the first gate, so every enable line has an OUT line of the
same length 1.95 um beside it. The four enables then couple alike to OUT
(0.198 fF each, ``signoff extract signoff/periphery.toml mux4``), and each
gate leaves the same charge on the held MUXOUT when its enable falls.

.. figure:: bias_layout.png

   The drawn bias block (scripts/layout_png.py from build/layout/bias.gds).

.. figure:: mux4_layout.png

   The drawn multiplexer (scripts/layout_png.py from
   build/layout/mux4.gds).

11 Power
========

The whole-circuit figure is the mean power from VDD and VREF over whole
frames of the system bench at tt (power row of section 4). The sequencer
runs in Verilator during that bench and draws no current there, so its
power is taken from the flow bench, 0.85 uW at 960 kHz at tt (power_uw of
the flow bench in the CI run, OpenSTA on the routed block with the tt
library and the activity of a 5-bit counter). With the 83.77 uW of the
system bench this gives 84.6 uW for the whole IP at tt, against the
specification's 180 uW. The block budgets below are
design targets of the typical corner and were not measured one by one.

.. list-table::
   :header-rows: 1

   * - Block
     - Budget at tt
   * - four OTAs
     - 4 x 7 uA from VDD (tail 4 uA, second stage 2 uA, follower 1 uA)
   * - output buffer
     - 15 uA from VDD
   * - bias
     - 2 uA with IBIAS
   * - tune generator
     - 0.1 uA from VDD, 1.2 uA from VREF
   * - multiplexer
     - switching only
   * - sequencer
     - 0.85 uW (flow bench)

12 Corner crossings
===================

The shortest bench of each block was run on the extracted blocks at the
crossings that the supply, temperature and passive ranges allow beyond the
three corners: fast and hot at 1.62 V, slow and cold with low passives, and
fast and hot at 1.98 V with high passives (``make crossings``). Every
figure met its limit. The smallest margin is the step between adjacent
codes at fast, 70 C and 1.62 V, 1.530 against 1.6. The buffer's rising
step overshoots by at most 0.051 mV there. Fast settle holds at every
crossing too: OUT within 22.3 mV of its level after the step, the release
and power-up with FS high, and the reset loop's margin at least 54.6 deg
(fast, 70 C, 1.98 V, high passives, from 0 Ohm). The document Corner
crossings holds the figures.

13 What is not covered
======================

- Noise at the lead is an estimate from .noise (section 6), and the
  transient benches hold no noise.
- Every block is drawn and simulated extracted, but the wires between the
  blocks at the top level are still estimates (Cw in cells/selkie.spice),
  because the macro that joins the blocks is not drawn yet. The channel's
  abutment is checked by DRC on two channels side by side, not yet in a
  drawn macro.
- Power-up is shown with FS high only. With FS low, power-up fails: every
  channel rails for as long as after an electrode step.
- signoff's DRC runs no antenna and no density rules, and codes no
  capm.10. The project's own checks stand in for capm.10 and antennas on
  every drawn block (section 10). Density is not checked.
- The model's multiplexer is fitted and judged for levels from 0.25 V to
  the channel's rail, with rising steps up to 0.95 V. Rising steps above
  0.95 V settle more slowly on the transistors at slow_cold than the model
  shows. At slow_cold its held charge's cubic term and its rising delay are
  too small for the window figure to see them doubled or halved (section
  8.6).
- The model's stack is fitted at its operating point, where the kit's
  subthreshold stack conducts 10 % to 15 % less than its saturated current
  predicts, so the model's step recovery reads 5 % to 6 % long
  (section 9).
- Power by block is a budget, not a measurement.
- Fast settle is judged on the extracted channel alone, with an ideal tune
  voltage at the tap spacing, and not in the system bench. Its release
  lifts OUT by 150 to 180 mV for some tens of microseconds, which the
  model leaves out (section 9.1). Power-down is not built yet.
- The junctions of the two deep n-wells are added beside each channel in
  every deck (cells/channel_wells.spice), because Magic extracts no well
  junction. The n-well rings of the deep n-wells are left out of it.
