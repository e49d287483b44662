Design review
=============

The plan was read against the specification before design work, with hand calculation,
and each fault below was shown with a concrete failing case. The table keeps the case, its severity,
the fix taken into the design, the test or run that covers it and that test's result in the
schematic runs of this release. C1 and C2 came from a second reading of the plan and the
specification, R11 to R16 from a reading of the first circuit with CI run on a clean clone,
R17 to R20 from a reading of the split of the core into cap_bank and toggle, and R21 to R29
from a reading of the drawn core, the model and the counter with CI run on a clean clone and
60 slow-corner runs repeated at varied steps and tolerances.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 15 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R1
     - At ff, 1.32 V and 70 °C the 1x half-period falls to tens of microseconds, while a
       comparator on a PTAT bias of a few nA needs several microseconds to switch. The ratio
       falls to 3.1 to 3.7 and the delay adds up to 0.9 °C of trim error at 60 °C.
     - blocks speed_ratio
     - The comparator is biased from ICMP, a replica of the sensing device, so its delay stays
       a fixed share of the ramp at every corner and temperature.
     - speed_ratio at every corner; cmp_delay (comparator delay over half-period at the
       oscillator's own slope, both speeds)
     - speed_ratio 4.010 at tt, 3.989 at fast and 3.997 at slow on the extracted core
       (clean-clone CI run); comparator delay 0.80 % of the half-period at tt and 0.87 % at
       fast. The comparator bench stops at slow.
   * - R2
     - Power-up at ff with a 100 µs ramp. The sensing device charges the active bank before
       the generator and comparator are alive, CMP comes up high, the toggle never sees a
       rising edge and RAMP climbs to VDD. A supply sag that leaves a bank charged ends the
       same way.
     - blocks startup
     - ptat_gen gives RDY. While RDY is low both banks and RAMP are held at VSS and the toggle
       is preset. RDY falls again if the loop collapses.
     - startup (100 µs ramp, both speeds); startup_restart (bank A charged to VDD and CMP
       high at the start of a 100 µs supply ramp from 0 V)
     - start-up 1.66, 1.22 and 1.69 periods and restart from the supply ramp 1.66, 1.23 and
       1.71 at tt, fast and slow on the extracted core (clean-clone CI run). A sag that
       leaves a bank charged with RDY high is not run; with the supply up and RDY high that
       state does not recover (datasheet, Limitations).
   * - R3
     - A current-limited comparator output drives the toggle at 0.2 to 0.5 V/µs, so both
       latches are partly open for about a microsecond, the flip-flop can toggle twice, and
       the crowbar charge of 1 to 2 pC an edge breaks the 30 nW limit.
     - blocks power
     - The comparator ends in a Schmitt stage with current-limited input and positive
       feedback. Switching and short-circuit charge is budgeted under 1 pC per period.
     - power at tt; toggle_edges (PHI edges per CMP edge, exactly one) at every corner
     - power 16.3 nW at tt on the extracted core; exactly one PHI edge per CMP edge at tt,
       fast and slow. The 10 lowv samples at slow read a duty of 49.84 to 50.12 % in 1x and
       49.95 to 50.03 % in 4x (clean-clone CI run).
   * - R4
     - In 1x the three unused units of each bank float and add about 6 fF each plus switch
       leakage to the bank, which pulls the ratio down to 3.73 to 3.9, and a model that adds
       the RAMP capacitance to C is 2 to 6% long.
     - blocks speed_ratio, model_agreement
     - Unused units are held at VSS in 1x, so only a switch junction is reset with the bank.
       Bank switches are sized for leakage. C_eff is measured as a bank's charge per ramp
       over the ramp's swing.
     - speed_ratio at every corner; toggle bench prints C_eff in both speeds; bank_leak;
       model_agreement once the model is built
     - speed_ratio as for R1. The bank bench reads C_eff 506.5 and 2019 fF at tt; bank_leak
       misses at 1.40 % (tt) and 3.42 % (fast).
   * - R5
     - A step of 2 °C towards 37 °C is no step at tt, so -dlnP/dT is 0/0.
     - blocks function_tt
     - The func bench steps towards 35 °C (37 to 35, 0 to 2, 70 to 68 °C).
     - function_tt, function
     - function_tt 5.20 %/°C at tt; function 3.86 %/°C at fast. The slow runs stop.
   * - R6
     - A start-up injector that leaks 1% at tt leaks about 13% at ff and 70 °C, because every
       off device carries the zero-VGS current, and VPTAT shifts by enough for 0.17 °C of
       trim error.
     - costs trim_error margin
     - The injector is held off by a stacked device.
     - ptat_startup_leak (injector share of the loop current, under 1%) at every corner
     - injector share 0.0006 % at tt, 0.0007 % at slow and 0.0019 % at fast.
   * - R7
     - SPEED changed mid-ramp: from 1x to 4x the ramp drops to a quarter, and from 4x to 1x
       the floating plates are driven below VSS at the next reset. One or two periods are
       wrong.
     - minor
     - Each bank takes SPEED only while it is held in reset. The host discards the first two
       periods after a change.
     - make target with SPEED changed mid-conversion (not built yet)
     - not built yet (pending).
   * - R8
     - The counter takes SENSOR high at reset release for an edge and a dead sensor never sets
       OVERFLOW. The trim tool accepts equal calibration temperatures, swapped periods and a
       saturated count.
     - minor
     - The counter arms after SENSOR is seen low and flags OVERFLOW while unarmed. The trim
       tool rejects those inputs with a clear error.
     - trim tool tests (tests/test_trim.py); counter bench once the counter is built
     - trim tool tests pass; counter not built yet (pending).
   * - R9
     - One stop time for all corners runs thousands of 1x periods at fast to cover a few 4x
       periods at slow.
     - blocks CI
     - Every whole-sensor transient stops on a count of OUT edges, with its largest time step
       taken from a separate run of the sensing pair.
     - CI wall time, printed by .ci/run
     - whole-sensor runs stop on a count of OUT crossings. With every slow run now complete
       and no run shared between benches, .ci/run on a clean clone took 162 CPU-minutes and
       1996 s on an idle 8-core machine, under the 200 that a 2-core machine allows, but 275
       CPU-minutes on a machine loaded with other simulations.
   * - R10
     - A noise bench at the comparator input alone leaves out the shot noise of I_S.
     - minor, misreports a stretch row
     - The noise bench adds the sensing current's noise from a .noise of sense_src.
     - resolution, with both terms printed
     - 0.0197 °C rms at tt, 0.0279 at fast and 0.0178 at slow (clean-clone CI run), the
       slow operating point now without the transient fallback. The estimate leaves out the
       generator's own noise on VPTAT, so it is a lower bound and not the resolution of a
       conversion.
   * - C1
     - After a SPEED change the counter reports a mixed or old-speed period as VALID, which
       the host solves with the new speed's fit and reads 8 to 25 °C hot.
     - minor
     - The host discards the first two VALID counts after any change of SPEED. The counter
       bench checks it with changes in both halves of the period.
     - counter_bench; make speed-change on the whole sensor at tt
     - counter_bench 0 failures; on the whole sensor the first two periods after a change in
       the low half of OUT and the first after one in the high half differ from the new
       speed's period, and the third is within 0.2 % in all four cases
       (records/speed_change.csv).
   * - C2
     - Waiting for RDY leaves the generator only a fraction of a fast-corner period to settle,
       because the first full period must end within two periods of the ramp's end.
     - blocks startup at fast
     - RDY is budgeted to rise within 0.4 of a fast-corner 1x period.
     - ptat_ready_fast (RDY within 15 µs of the ramp's end at the fast corner); startup at
       every corner
     - RDY rises during the ramp at fast (0 µs after its end), 124 µs after it at tt and 7.8 ms at slow.
   * - R11
     - Whole-sensor transients stop with "timestep too small" at regenerative edges, and
       whether a run stops depends on the step sequence (tt 44 °C 1x, tt 20 and 25 °C 1x,
       tt 25 and 37 °C 4x, slow 0 °C in both speeds, every lowv sample at slow).
     - blocks every slow row
     - The estimator copy of sense_src left the transients (the step now comes from a
       separate run of the pair), OUT is loaded by the counter flop's D stage on a constant
       supply, abstol is a thousandth of I_S, the largest step is 1/800 of the 1x period at
       ss and 1/200 elsewhere, a stopped run at tt or fast is repeated at 1/320 and 1/512,
       and a bench ends its other runs at the first run that stops.
     - every whole-sensor bench at tt, slow and fast; make sweep
     - Every whole-sensor bench completes at tt, slow and fast, lowv 10 of 10 samples in
       both speeds, and make sweep completes all 48 runs, with stopped runs repeated under
       the attempt sequence of R21.
   * - R12
     - make demo stops at tt because 4 of its 10 runs stop.
     - blocks the main job
     - as R11
     - make demo at tt on a clean clone
     - the trim bench, which make demo runs, completed at every corner in CI (0.38 °C at
       tt); make demo itself was not run on a clean clone.
   * - R13
     - The loop-gain bench breaks the loop in a hand copy of ptat_gen that has drifted from
       the cell, and its operating point converged only through the transient fallback.
     - the printed loop gain is not the cell's
     - benches/ptat.py cuts the loop in a copy of the cell's own netlist as signoff supplies
       it, and fails when an operating point needs the transient fallback or the copy's
       operating point differs from the cell's.
     - ptat_loop_gain at every corner; the ptat bench on 10 mismatch samples at slow
     - -4.26 dB at tt, -4.68 at fast and -3.94 at slow from the cell itself, no fallback.
   * - R14
     - The generator's loop current is set by a zero-VGS device (4.5 pA at slow and 0 °C),
       so its margins at slow are thin.
     - thin margins on ptat_startup and ptat_loop_gain
     - The margins over mismatch were measured. A fourfold loop current did not cure the
       solver stops at slow (design notes), so the current is unchanged.
     - ptat bench on 10 mismatch samples at slow
     - settling 989 to 5006 µs over 10 samples against 500 µs, and 3 of 8 loop gains above
       -3 dB (design notes). Open.
   * - R15
     - No bench measures C_eff per bank or the off-switch leakage.
     - blocks model_agreement
     - benches/bank.sp runs cap_bank and toggle alone with a real sense_src and a bench
       comparator, and prints C_eff of each bank in both speeds and the leakage share.
     - bank_leak, bank_match and bank_ratio at every corner
     - With the comparator schematic in place of the bench instrument (R27): banks within
       0.0008 %, ratio 3.965 at tt; bank_leak 1.39 % at tt and 3.41 % at fast. The bench
       stops at slow. Open.
   * - R16
     - The bench-measurement tests skip when ngspice is missing.
     - minor
     - The tests that run ngspice fail when it is missing.
     - the unit tests in CI
     - tests/test_sensor.py asserts that ngspice is on the path before each deck test.
   * - R17
     - C_eff and t_d taken from the bare schematics miss the wiring of the extracted core.
     - blocks model_agreement
     - Measure both on the extracted osc_core with the schematic toggle: C_eff as the charge
       of the sensing cascode's channel current over a ramp divided by VPTAT, t_d from RAMP
       crossing VPTAT to the CMP edge.
     - model_agreement
     - model_agreement 1.53 % at tt, 1.61 % at fast and 1.57 % at slow (the worse speed,
       clean-clone CI run), met at every corner.
   * - R18
     - A command bench gets the extracted core only if osc_core is in its cell list, and the
       old sweep script included cells/osc_core.spice itself.
     - false pass of trim_error and line_sensitivity
     - Every whole-sensor bench is a command bench whose cell list names osc_core, and no
       deck or script includes cells/osc_core.spice.
     - trim and line on the extracted core
     - every whole-sensor bench logs the extracted netlist of osc_core; no deck includes
       cells/osc_core.spice.
   * - R19
     - A core bench that drives the nine gate lines from PWL sources clocks nothing.
     - core_speed_ratio hollow
     - benches/core.sp closes the loop through CMP and the schematic toggle, with VPTAT,
       VCAS, RDY and SPEED from bench sources through real impedances.
     - core_speed_ratio; the layout fault
     - core_speed_ratio 3.991, 4.013 and 4.009 at tt, slow and fast (clean-clone CI
       run); the planted layout fault is caught.
   * - R20
     - The restart preset and the CMP probe reach into xdut.xcore, which the extracted netlist
       flattens.
     - blocks startup_restart and toggle_edges
     - The whole-sensor decks instantiate ptat_gen, osc_core, toggle and out_buf at their own
       top level, preset bank A at xcore.xbank.ca and probe CMP and PHI on top-level nets.
     - startup, startup_restart, speed_ratio and toggle_edges
     - startup_restart 1.66 at tt, 1.23 at fast and 1.71 at slow with bank A preset at
       xcore.xbank_ca of the extraction.
   * - R21
     - Stops at the slow corner are a lottery over the step sequence. On the extracted core
       at slow, 0 °C, 4x a 0.1 % change of the largest step passes or stops the ready edge,
       and every fatal stop falls on an event (the comparator's power-up release, the ready
       edge, a release after a trip).
     - blocks every slow row, both lowv rows, the sweep and CI time
     - A run that the solver stops is repeated with the next attempt of a sequence that
       alternates the tolerance sets and the largest step, and lays breakpoints 1 µs apart
       across the ready edge that a run of the generator alone predicts. The sequence and
       its length come from a measured table over the slow case list (design notes,
       "Attempt sequence at the slow corner"). The comparator still powers up high; its
       rework waits on the comparator's resizing for the extracted core (R24).
     - every slow row with a figure; runs_retried printed by each whole-sensor bench; CPU
       time printed by .ci/run
     - Every whole-sensor run of the clean-clone CI run completed at every corner, 12 of
       them after a stop; lowv holds 10 of 10 samples in both speeds. 70 of 83 stops in the
       measured table fell on the generator's ready edge, and stops cluster by case, so the
       99 % bound rests on the runs rather than on the table. The comparator and bank block
       benches still stop at slow. Open for the comparator's power-up.
   * - R22
     - The generator's loop current is leakage-set (4.5 pA at slow), so on 10 samples at slow
       it settles in 989 to 5006 µs and 3 of 8 loop gains lie above -3 dB.
     - ptat_startup and ptat_loop_gain hold only at the nominal point
     - Set the loop current by a self-cascode and hold its start-up, loop gain and VPTAT's
       supply sensitivity over 10 samples at slow.
     - ptat bench on 10 mismatch samples at slow
     - Not built yet (ptat_mismatch in signoff/pending). Open.
   * - R23
     - The run store shared whole-sensor runs between benches, keyed by deck text in which
       the models and cells appear only as paths.
     - breaks the rule that benches share no results
     - The store is removed. sensor and trim run every point of a corner once between them,
       restart has its own bench, and lowv and model keep their own runs.
     - every whole-sensor bench from a clean build/
     - No bench reads a file that another wrote; every whole-sensor row has its figure from
       the sensor or trim bench of its own corner in the clean-clone CI run.
   * - R24
     - cmp_delay passes at 0.80 % on the bare comparator, while on the extracted core the
       delay is 3.1 % of the half-period at tt.
     - false pass of a project row
     - Measure cmp_delay on the extracted osc_core and size the comparator's inner stages.
     - cmp_delay from the extracted core at every corner
     - Not built yet: cmp_delay is still measured on the schematic comparator. Open.
   * - R25
     - The model takes I_S from a schematic copy of the pair, and at 0 °C the core's period
       is 7.8 % longer than the sum of its measured parts.
     - risks model_agreement; the model curve is short at 0 °C
     - I_S from the core run's own charging current, and the missing term in the model.
     - model_agreement at every corner; the datasheet's block table
     - Not built yet. Open.
   * - R26
     - core.sp kept the default abstol at slow, an operating point that needs the transient
       fallback for its step, and the estimator copy in the transient.
     - risks core_speed_ratio
     - The core bench is a script (benches/core.py) on the model bench's core deck, with its
       step from a transient of the sensing pair alone, the whole-sensor tolerances and
       attempt sequence, and no estimator copy in the measured runs.
     - core_speed_ratio at every corner
     - core_speed_ratio 3.991, 4.013 and 4.009 at tt, slow and fast, and the planted
       layout fault caught, in the clean-clone CI run.
   * - R27
     - Ideal parts stood between IP blocks in block benches: a tanh comparator in bank.sp
       and ideal switches on the ramp in cmp.sp.
     - breaks the rule on ideal elements
     - The bank bench runs the comparator schematic biased from the replica current in place
       of the tanh source, and the comparator bench (a script, benches/cmp.py) closes the
       loop through cap_bank's own switches and the toggle, with retries like the
       whole-sensor benches.
     - bank and cmp rows
     - cmp_delay 0.80 % at tt and 0.87 % at fast; bank rows as in R15. Both benches stop at
       slow (signoff/pending).
   * - R28
     - The first full period after start-up is up to 0.5 % long at fast and 0.4 % at tt, and
       PHI once flipped at the ready edge with no CMP edge in a slow run.
     - costs trim margin; toggle_edges at slow unknown
     - Rows other than startup read the second full period at tt and fast, which lies within
       0.1 % of the third; at slow the first two periods agree within 0.07 %, so the first is
       read there (design notes, "First period after the ramp"). toggle_edges counts PHI
       edges per CMP rise over every run of the sensor bench.
     - trim_error and toggle_edges at every corner
     - toggle_edges exactly 1 at tt, slow and fast, and trim_error 0.38, 0.49 and 0.26 °C at
       tt, slow and fast (clean-clone CI run). The slow first period moves with the step by
       more than the first-to-third difference (design notes); a toggle latch that flipped at
       the ready edge in a slow restart now carries a capacitor (design notes, "SPEED latch
       flipped at the ready edge").
   * - R29
     - make demo ran one ngspice a core without saying so and printed unsigned errors; the
       documents disagreed with the last CI run in places, and out_buf has no wire-load
       estimate.
     - minor
     - The README says what the demo runs and prints, the trim bench prints signed errors,
       and the figures of the README and this table come from the clean-clone run.
     - README and datasheet read against the last CI run
     - The demo and error wording are done; out_buf's wire loads and the datasheet's
       remaining figures are not. Open.
