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
     - tune at fast_hot; the model row model_flc is not built yet.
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
     - Not built yet: the model and the recovery run are open items.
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
     - The channel, once drawn, gets a configuration of kind analog with
       its own locked limits file holding those rows on the extracted
       netlist, with gmin of 1e-15 as here. Schematic and whole-circuit
       rows stay in the main configuration.
     - Not built yet: the channel layout is an open item, and until then
       those rows are judged on the schematic and say so.
