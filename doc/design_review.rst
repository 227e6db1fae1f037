.. ----------------------------------------------------------------------------
.. design_review.rst   findings against the plan and their cover
.. ----------------------------------------------------------------------------

=============
Design review
=============

1 Findings
==========

The plan was reviewed before design work by working concrete cases through
it at the worst corner. Each finding below names the case that failed, its
severity, the fix taken into the design and the bench or run that covers it.
No limit was eased for any of them. The figures in the failing cases are hand
calculations on the plan, not simulations.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ngspice adds a gmin of 1e-12 S to every junction. On the OTA input node
       that is 0.6 pA, more than the stack carries at 10 Hz, so the output
       rails at every code below about 36 Hz.
     - high
     - gmin of 1e-15 in the configuration's simulator options, and no
       rshunt in any bench.
     - Every channel deck skips codes whose output DC lies outside 0.45 to
       0.85 V and prints no figure when none is left (ac, noise, thd,
       offset, loop_channel).
   * - R2
     - An electrode of 10 kOhm and 2 nF alone leaves no DC path to Cin, so
       the 300 mV offset sits across the 2 nF and the THD bench never sees
       it.
     - high
     - 100 MOhm across the 2 nF in every bench.
     - The thd post script fails unless the DC at Cin's electrode side is
       300 mV within 1 mV, and prints it as thd.cin_dc_mv.
   * - R3
     - Junction leakage at fast_hot lowers every code's f_lc by a constant.
       With more devices or contacted middle diffusions the step out of
       the 12 Hz code exceeds 1.6 and the lowest codes rail.
     - high
     - Two devices sharing an uncontacted middle diffusion, the smallest
       contacted diffusion on the input node, and tune figures over the
       codes whose output lies in range, with the others listed.
     - tune at fast_hot, and model_flc at fast_hot, whose fit takes the
       leakage from the channel's operating points.
   * - R4
     - With bulk-referenced weak-inversion currents the replica cancels the
       slope factor, so a 10 mV tap step gives 1.53 per code at 0 C and a
       step of 11.1 mV fails the 1.6 limit.
     - medium
     - Tap step of at most 10 mV.
     - tune_step at slow_cold.
   * - R5
     - A falling input is slewed at the stack's forward current, so a
       falling 300 mV step holds the output at its rail for about 1.7 s at
       the 10 Hz code, which a linear model hides.
     - medium
     - The model limits the stack current to its forward current, and the
       recovery time is measured once on transistors.
     - `make step` (the falling 300 mV step on the extracted channel and on
       the model at tt and slow_cold, datasheet section 9) and `make
       record` (the two-second record through the model).
   * - R6
     - A long-channel input pair at ss, 1.62 V and 0 C needs 1.03 V of
       source-gate voltage, so its tail sits above VDD.
     - high
     - Input pair of 1000/0.5 um with the 1/f budget met by width.
     - The ac bench prints the tail's drain-source voltage (ac.tail_vds),
       held to at least 0.1 V at every corner by the configuration's own
       row tail_headroom.
   * - R7
     - nfet flicker noise in strong inversion falls only with length, and a
       4 um mirror adds about 12 uVrms on its own.
     - medium
     - Mirror length of 16 um.
     - noise_tt and noise at every corner.
   * - C1
     - The extracted-channel rows (gain, noise, upper cutoff, THD) sit in a
       configuration of kind models, which judges schematics. 30 fF of
       drawn wiring across Cf drops the gain to 38.8 dB while the
       schematic still reads 39.8 dB, and nothing requires the channel's
       DRC or LVS.
     - high
     - The drawn channel has a configuration of kind analog with its own
       locked limits file (gain on the extracted netlist) and gmin of
       1e-15, and the main configuration simulates the extracted channel
       in every bench that holds it.
     - signoff/channel.toml (drc, lvs, pex and gain at three corners), and
       the channel's layout key in signoff/selkie.toml.
   * - R8
     - Every femtofarad between SUM and OUT adds to Cf, one 206 fF unit, so
       about 20 fF of drawn wiring takes the gain's whole margin.
     - high
     - OUT leaves Cf on met3 along one row gap that no SUM strap crosses,
       SUM straps run on met4 over the top plates only, and the stack's
       SUM and OUT wires run on opposite sides of the channel.
     - gain in signoff/channel.toml on the extracted netlist at tt,
       slow_cold and fast_hot, and the SUM to OUT capacitance of the
       extracted netlist beside Cf.
   * - R9
     - An extraction that merges the parallel MIM units gives one mismatch
       draw for all of Cin, so gain_mismatch would show a spread it never
       measured.
     - medium
     - Every unit is its own capacitor plate, and the extracted netlist
       keeps each as a device.
     - The count of cap_mim_m3_1 devices in build/extracted/channel.spice,
       given in the README beside the mismatch figures.
   * - R10
     - The sequencer runs in Verilator and draws no current in the system
       bench, so the power row leaves it out.
     - low
     - The flow reports the sequencer's power at 960 kHz at tt, and the
       datasheet adds it to the whole-circuit figure.
     - power_uw of the flow bench in signoff/selkie.toml.
   * - R11
     - A 5 ns step cap made the system bench take 9 min 38 s at tt, and an
       extracted channel holds more devices than its schematic.
     - medium
     - The system deck's maximum step is a twentieth of the clock period,
       52 ns.
     - The comparison against a 5 ns run in the corner-crossing document,
       and the timed extracted system run at tt in the README.
   * - R12
     - Removing one via of an array leaves the net connected, so such a
       planted layout fault is never caught.
     - medium
     - The layout fault removes the single via1 that joins the
       pseudo-resistor's B end to the OUT wire.
     - The layout_open_via fault in signoff/channel.toml, which fails lvs.
   * - R13
     - A stack of N devices carries I_F/N forward, so a leakage I_A from the
       summing node lowers f_lc by I_A/(U_T 2 pi Cf), not a Nth of it, and
       a leakage I_M from the middle node counts half. A model on the old
       formula reads about 18 % high at the fast_hot 10 Hz code.
     - high
     - The model takes I_A + I_M/2 from the DC drop across the stack in the
       channel's operating point and injects it at the summing node of a
       stack modelled as I_F/N (1 - exp(-V/U_T)).
     - model_flc at fast_hot, and the tests of the offset formula and of
       the fast_hot codes 8 to 10 (6.22, 9.71 and 14.45 Hz, c = 3.52 Hz) in
       tests/test_model_fit.py.
   * - R14
     - The stock flow on sky130hd has no slow or fast Liberty, so it stops
       at its first step with CORNERS set, or times tt alone without it.
     - high
     - flow/config.mk sets CORNERS = slow fast with ss_100C_1v60 and
       ff_n40C_1v95 of sky130_fd_sc_hd, and the SDC holds
       set_timing_derate -early 0.95 -late 1.05.
     - flow_setup, flow_hold and flow_route. flow/flow.sh fails unless its
       report log shows both corners read.
   * - R15
     - At fast_hot the lowest codes rail and code 6 sits at 1.69 Hz, just
       above the leakage floor, so a comparison there fails on conditioning
       alone or has no transistor figure.
     - medium
     - The three codes are those whose transistor f_lc lies nearest 12 Hz,
       50 Hz and 200 Hz at the corner being judged.
     - model_flc at every corner, and the tests of the code choice in
       tests/test_model_fit.py.
   * - R16
     - A slip inside a fitted block reaches the fit and the channel alike,
       so model_flc never moves.
     - medium
     - The planted circuit fault is a second stack pasted into the channel
       in parallel with the first, in cells/channel.spice and its drawing,
       which the fit from one pseudores block cannot see.
     - The stack_doubled fault in signoff/selkie.toml, which fails
       model_flc while the bench still prints its figure.

2 Findings on the built front end
=================================

The landed front end was read again as at a design review: the netlists and
benches with a sign-off run's operating points and waveforms, the drawn
channel from its GDS, the model, the logic, the flow and the documents
against the run's values. The plan for the second revision was then read
for faults between its parts (P1 to P5). Each finding below has its failing
case, its severity, the fix and what covers it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - The stack's rectification lifts OUT by about 140 mV at 4 mVpp, and
       the follower, with its body on VSS, leaves too little swing above
       that at 1.62 V. THD at 4 mVpp was 6.09 % at slow_cold (extracted).
     - high
     - The follower sits in an isolated p-well in a deep n-well with its
       body on OUT. A stack whose gates follow its middle node was set
       aside (P5).
     - thd_large at every corner on the extracted channel, with gain,
       noise, fhc, the tune rows, loop_channel and the mismatch rows in
       the same run, and lvs of the channel, which matches the follower's
       body to OUT.
   * - R18
     - The stack lay bare to light with one tap strip beside it. About
       36 fA more at SUM fails tune_step at fast_hot, and a picoampere of
       photocurrent makes 12 Hz unreachable.
     - high
     - The stack under a plain VSS metal plate that is no capm, inside a
       p+ ring on VSS and an n-well ring on VDD, with its wires out on
       met2.
     - The cover share measured from the GDS by layout/cover_report.py
       (run by make layout), and tune_step at fast_hot.
   * - R19
     - The Miller capacitor straddled 12 poly, 5 li and 2 met1 shapes,
       which capm.10 forbids and neither of signoff's DRC decks codes.
     - high
     - The Miller capacitor moved beside the OTA's devices, so nothing lies
       under it. layout/capm_check.py fails on any shape that overlaps a
       capm without lying wholly inside it, and a pending row marked
       'tool:' records the decks' gap.
     - make layout and CI on every drawn GDS, and tests/test_capm_check.py
       (a straddling poly fails, a device wholly inside a capm passes, the
       drawing of dae61ce fails with 12 poly, 5 li and 2 met1).
   * - R20
     - The model's multiplexer and buffer were fixed numbers at every
       corner, with no slew and no held charge, and nothing compared them
       with the transistors.
     - high
     - Time constant, slew rate and held charge fitted at each corner from
       a short mux4 and outbuf transient, and the model compared with that
       transient early in the slot and in the dead phase.
     - The model bench's multiplexer comparison row and its crosstalk
       figure, and tests of the fit on synthetic transients.
   * - R21
     - The model settled on whatever TUNE held at its first step, so Icarus
       and Verilator disagreed on an unknown code.
     - high
     - The model settles at the first step after its reset input rises,
       only on a known code, stops with $fatal on an unknown code there
       (Icarus; Verilator has no unknown values), and settles again when
       the reset input is pulsed.
     - A model test with TUNE unknown and then known, in Icarus and in
       Verilator.
   * - R22
     - The parameter file was checked by its line count, so a repeated key
       in place of another loaded and gave NaN.
     - medium
     - Every key exactly once, positive capacitances, U_T and pole, else an
       error naming the key. The three corners' fit files are committed as
       generated files with their make target.
     - A model test with damaged files.
   * - R23
     - SUM, OUT and INN each hung on a single cut at some connection.
     - medium
     - Two cuts or more on every connection of those nets. The layout fault
       removes the whole cut array of one connection.
     - The cut count from the GDS by layout/cut_report.py (run by make
       layout and CI), on the channel's SUM and OUT and, for the drawn
       periphery, on VTUNE, VBP, VBN and the outputs of mux4 and outbuf,
       and the layout_open_via fault, which fails lvs.
   * - R24
     - The channel was 37 848 um2 against its 30 000 um2 budget, mostly for
       its outer ring of full dummy units.
     - medium
     - A narrow dummy strip in place of the ring, a narrower routing
       channel and SUM straight down to INN.
     - channel.area_um2 as a goal of at most 30 000 in
       signoff/channel.toml.
   * - R25
     - The tail headroom row held the tail's VSD to 0.1 V, below the tail's
       own vdsat of 0.137 V at slow_cold, so a tail in triode passed.
     - medium
     - The bound rose to 0.19 V, vdsat plus 50 mV. vdsat itself is not
       probed, because the extracted channel renumbers its devices (P4).
     - tail_headroom at slow_cold.
   * - R26
     - Documents contradicted the run: the tune table's labels above the
       pass band, this table's open items, the electrode's noise, the
       Icarus time of the model, the record bench's SYNC comment.
     - low
     - Each corrected from a run. The noise bench prints a second figure
       with the electrode's 10 kOhm noisy.
     - noise.vin_electrode_uvrms beside the binding figure, and the
       datasheet tables generated from the sign-off run.
   * - R27
     - Run at every usable code, the model read 2 to 6 % low at tt and
       slow_cold and up to 16 % low at fast_hot, where model_flc at three
       codes saw 4.2 to 7.5 %.
     - medium
     - Two causes were found and removed from the fit. Cin was read from
       the input's admittance, which also carries IN's extracted
       capacitance to VSS and to OUT (the latter times the gain), so Cin
       and Cf read about 4 % high. The stack's pole and the OTA's bandwidth
       form one second-order loop, and the model now takes its lower root.
       The worst error over every usable code from 12 Hz to 200 Hz is
       printed at each corner: 1.33, 1.51 and 3.09 % at tt, slow_cold and
       fast_hot in the CI run.
     - model.flc_worst_error_pct of the model bench at every corner.
   * - P1
     - A drawn outbuf leaves the loop bench no place for its probe, which
       sits inside the buffer's wrapper today.
     - high
     - The leaf named outbuf becomes the open-loop amplifier with INN as a
       port, and the unity-gain tie moves to its instance.
     - loop_buffer in signoff/periphery.toml on the drawn buffer, with
       its probe between OUT and INN of the instance, at three corners.
   * - P2
     - A stack shielded by a dummy unit of the array puts diffusion under a
       capm, and a query that fails on anything under a capm would fail
       that design and every OTA device under the Miller capacitor.
     - high
     - The shield is a plain VSS metal plate, and the query checks
       straddling as the rule states, with a test of both cases.
     - tests/test_capm_check.py and the capm query on every drawn block
       (make layout and CI): no shape straddles or lies under any capm of
       the channel, the buffer or the bias block.
   * - P3
     - At the sample point the buffer's residual is e^-22 of the step, so a
       comparison there cannot see a doubled time constant.
     - high
     - The model is compared with its transients early in the slot and in
       the dead phase, now over whole windows (R28).
     - model_mux and model_mux_sensitivity at every corner, and the tests
       of each fitted parameter doubled and halved.
   * - P4
     - A vdsat probe in ac.sp voids every row of the deck on the extracted
       channel, whose devices are renumbered.
     - medium
     - The tail row's bound is raised instead (R25).
     - tail_headroom.
   * - P5
     - A stack whose gates follow its middle node needs a contacted middle
       node, a gate shifter per channel, a new model law and a new leakage
       budget.
     - medium
     - Set aside for the deep n-well follower of R17.
     - thd_large and model_flc at every corner.

3 Findings on the redrawn channel and the fitted multiplexer model
==================================================================

The landing that made the channel tape-out clean was read again in three
parts: circuits and benches with the run's operating points and waveforms,
the layout from its GDS with Magic's antenna check and abutment trials, and
the model, logic and documents against the run's values. The plan for the
modes and the macro was then read for faults (P14 here, the rest with the
modes, P6 to P13). Fast settle now carries P6, P7 and P11 to P13; P8 to P10
wait for power-down and the macro. Each finding below has its
failing case, its severity, the fix and what covers it. No limit was
eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R28
     - model_mux took the largest error at a few instants, and a halved
       rising time constant, a halved held-charge gain, a doubled delay or
       no held charge at all left it under its 20 mV limit at some corner.
     - high
     - The row is now the worst RMS difference over 0.1 to 2 us after each
       enable rises and over each dead phase, on three transients, with a
       limit of 6 mV. A second row prints the least figure with any one
       fitted parameter doubled or halved and must exceed the same 6 mV.
       Every parameter is fitted at once by least squares on OUT.
     - model_mux at every corner in signoff/selkie.toml, met.
       model_mux_sensitivity at every corner, met at tt and fast_hot and
       missed at slow_cold (3.68 mV), where the cubic term and the rising
       delay fit too small to be seen; it stands in the open items, with
       its attempts in the document Design failures, section 10.7.
       tests/test_model_mux.py runs the model in Icarus with each of the
       nine fitted parameters doubled and halved against the tt
       transients, and every one fails the limit there.
   * - R29
     - The model was fitted and judged on the same steps between 0.45 and
       0.85 V, and was 43 mV off on steps between 0.30 and 1.10 V.
     - high
     - The fit reads two transients, one over 0.25 to 0.95 V and one that
       starts on the channel's high rail at the corner (1.32 V at tt,
       1.10 V at slow_cold, 1.55 V at fast_hot) and falls to mid-scale, and
       the comparison adds a third at levels that the fit never reads
       (0.30, 0.90, 0.35 and 0.60 V). Rising steps now have a delay of
       their own, and the held charge is a cubic in the level about 0.6 V,
       fitted from 0.25 V to the rail. Rising steps end at 0.95 V, the top
       of the buffer's range: above it the buffer settles slowly at
       slow_cold, which the model does not follow, as the datasheet
       states.
     - model_mux at every corner, and the model tests on the three tt
       transients.
   * - R30
     - The results tables labelled model rows "extracted channel" where
       their figure compared the model with a transient of other blocks.
     - medium
     - scripts/results_table.py names what each row's figure simulated,
       block by block, and "model against the extracted mux4 and outbuf"
       or "model against the extracted channel" for the model rows.
     - The results tables of the README and the datasheet.
   * - R31
     - The model's delay line held 64 steps, so a long delay at a 1 ns step
       stopped it with $fatal.
     - low
     - The delay line is sized from the fitted rising delay.
     - A model test with a 500 ns delay at a 1 ns step.
   * - R32
     - The channel's pins and edges do not let four channels abut.
     - high
     - The four periphery blocks are drawn for the macro's floorplan: pins
       on the top edge, supply straps from edge to edge, inner nets 1 um,
       n-well 0.64 um and capm 1.5 um from the boundary. The channel was
       redrawn with the reset: OUT, VTUNE, VREF, VBP, VBN and FS on its
       bottom edge, IN alone on its top edge, VDD and VSS as met1 straps
       from edge to edge, and the supply risers on met4.
     - The drawings in signoff/channel.toml and signoff/periphery.toml, and
       ``make abut`` in CI: signoff's DRC (Magic and the KLayout deck) on
       two channels side by side and on a channel beside its mirror image
       (runs/abut_pair.toml, runs/abut_mirror.toml) finds no error. The
       macro's own DRC and LVS come with the macro.
   * - R33
     - The follower's deep n-well junctions are modelled nowhere, and the
       kit's diode gave a false operating point.
     - medium
     - Both junctions of the follower's well and both of the reset's are
       in cells/channel_wells.spice, sized from the GDS, with the kit's
       pw2dn and ps2dn constants and no series resistance. LVS refuses
       elements that the layout lacks, so every deck places them beside
       each channel. Every channel deck runs 10 us from its operating
       point (benches/op_check.spice) and fails if OUT or the second-stage
       node moves by more than 1 mV.
     - tests/test_op_check.py: with the kit's pw2dn from OUT to VDD the
       schematic channel converges at OUT = 1.93 V and the check fails it
       (OUT moves 1.83 V in 10 us), and every deck that holds a channel
       carries the junctions and the check.
   * - R34
     - The buffer's load broke its slew rule at the low-MIM corner, and a
       rising step overshot by 5.1 mV at fast_hot.
     - medium
     - The compensation capacitor grew from 45 um to 48 um a side before
       the buffer was drawn.
     - buffer_overshoot, a row of the project's own (at most 2 mV) in
       signoff/selkie.toml and signoff/periphery.toml at every corner.
       With the 45 um capacitor the same bench read 8.65 mV at fast_hot
       on a 0.5 V step (schematic buffer).
   * - R35
     - At 4 mVpp OUT swings to 0.95 V, where the multiplexer and buffer
       were specified and benched to 0.85 V.
     - low
     - The range of OUT is 0.45 to 0.95 V in the pin table, the mux4
       comment and the datasheet, and the buffer's step bench steps from
       0.45 to 0.95 V and back.
     - buffer_step at every corner, and the model's fit transient over
       0.25 to 0.95 V.
   * - R36
     - A deck run by hand without the kit's compatibility mode read
       another code nearest 10 Hz than the sign-off.
     - low
     - A .spiceinit at the project's root sets the kit's mode.
     - A hand run from the root of the offset deck of a sign-off run at
       fast_hot gave code 9 and 13.2644 mV, the sign-off's figures; without
       the .spiceinit it gave code 10 and 9.747 mV.
   * - P6
     - Fast settle by pulling VTUNE to VDD puts the stack's resistance
       with Cin inside the channel loop: -28 degrees of margin at tt and
       a 60 kHz limit cycle.
     - high
     - Both modes use one reset switch per channel from SUM to OUT, with
       the follower's sink boosted while it is closed. Fast settle is
       built; power-down is not yet.
     - fs_loop_margin in signoff/channel.toml, at every corner from the
       electrode and from 0 Ohm.
   * - P7
     - VTUNE returns within microseconds, not 0.1 ms, and the stacks'
       channel charge lands on SUM at release.
     - high
     - Fast settle no longer moves VTUNE, and a row judges the release
       with no step.
     - fs_release in signoff/channel.toml at every corner.
   * - P8
     - Waking from power-down kicks SUM and drives the stack in its easy
       direction, which rails OUT for seconds.
     - high
     - A powered-down channel keeps its reset closed and OUT at VREF, and
       the sequencer holds the reset for a count of clocks after PD
       falls.
     - Not built yet: the fast-settle and power-down modes come after
       the periphery.
   * - P9
     - Bias gates isolated at the rails share their charge back onto VBP
       and VBN and disturb the neighbours by 115 to 128 mV.
     - high
     - Power-down opens series switches in the current paths and leaves
       every gate on the shared lines.
     - Not built yet: the fast-settle and power-down modes come after
       the periphery.
   * - P10
     - The top schematic's estimated wire loads would fail the macro's
       LVS, and a macro configuration in series would break the CI time.
     - medium
     - The estimates move to a bench-side file, and the macro's system
       run is timed before CI takes it.
     - Not built yet: the fast-settle and power-down modes come after
       the periphery.
   * - P11
     - With the reset closed the OTA as it stands is unstable at unity
       feedback (-27 to -98 degrees).
     - high
     - The second stage doubled for good, a second Cm switched in and the
       follower boosted with the reset.
     - fs_loop_margin at every corner, every row of the specification in
       signoff/selkie.toml with the doubled stage, and the planted fault
       reset_boost_missing (the boost's drain on VSS), which the reset
       loop's margin catches at fast_hot.
   * - P12
     - The release rails the output unless the loop is fixed, and ending
       the boost at once kicks OUT by about 200 mV.
     - high
     - The boost fades after the reset opens, over about 10 us. That
       leaves most of the kick (about 170 mV for some tens of
       microseconds), inside the output range, as the document Design
       failures, section 11.3 records.
     - fs_recovery, fs_release and their range rows at every corner.
   * - P13
     - The reset switch's junction at SUM takes the whole leakage budget
       unless it sits at zero bias: a 4/0.15 nfet with its body on VSS
       adds 11.8 Hz to the low cutoff's leakage offset at fast_hot, on the
       extracted channel, and rails OUT.
     - high
     - An nfet in its own p-well on VREF inside a deep n-well, with two
       fingers sharing SUM. The nfet alone carries the reset: SUM and OUT
       meet at VREF (0.6 V), where it measures 0.61 kOhm at slow_cold, so
       no pfet was added.
     - reset_leakage and tune_step with SUM 1.5 mV either side of the
       switch's p-well in signoff/periphery.toml at fast_hot and both
       supply limits, and fs_switch_ron with the on-resistance over 0.3 to
       0.9 V in signoff/channel.toml.
   * - P14
     - A loop bench that reads the last unity crossing reads -151 degrees
       for a loop whose first crossing has 102.
     - medium
     - Both loop benches write their loop gain, and measure/loop_margin.py
       takes the first crossing with the phase unwrapped.
     - tests/test_loop_margin.py, with a loop gain that crosses unity a
       second time at 40 MHz, and loop_channel and loop_buffer at every
       corner.

