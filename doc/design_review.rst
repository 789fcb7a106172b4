Design review
=============

The plan was reviewed before design work by reading and hand arithmetic only. Each finding below has the
case that fails, its severity, the fix taken into the design, and the test or run that covers it. A second
reading of the plan added the case S1. The first circuit was then reviewed as netlists, benches and CI
logs, with one conversion profiled, which gave the cases F1 to F5, and the next pieces of work were read
against the specification, which gave V1 to V5. The built specification was then reviewed as a whole,
with CI restricted to two cores, which gave G1 to G7, and the plan for the lighter phase generator was read
for faults between its parts, which gave H1 to H4. G2 and G6 are built with the drawn reference and
phase generator, and G3 and G5 with window mode and a WAKE of 48 cycles. Every covering test or run is
built. Where it shows a figure unmet, the row says so and the item stands in
``signoff/pending``.

The plan for a second channel on a differential pin pair was read by reading and hand arithmetic, which
gave P1 to P5, and the design with all four blocks drawn was read as netlists, benches, layout scripts and
whole-circuit runs at conditions that no bench used, which gave K1 to K7. K1, K2 and K6 are built with the
pair's drift on the model and the datasheet's records, and until then their rows say so and they stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A conversion ends with 1 in the output latch and in both synchroniser flip-flops. Without a clocked
       reset the next COUNT sees that 1 at once (count 0 or 510, a false TAMPER on every second
       conversion), and a floating Cp1 moves its first transfer by half a count.
     - serious
     - RESET runs S1 on every phi1 and clocks the comparator on every latch phase with the pin at 0 V. The
       output latch is cleared by ``rst``, which is high while off and through RESET. The logic ignores
       ``trip`` for the synchroniser latency at the start of COUNT.
     - ``conversion`` bench: two back-to-back 10 pF conversions, project row ``repeat`` (counts within 1)
       and row ``function`` (TAMPER low on the second), and the logic bench (row ``logic_bench``), whose
       model holds ``trip`` high through RESET.
   * - R2
     - With the Cp1 node parasitics, the pad load and the Cp1 to Cp2 coupling the typical count falls to
       150, at the floor of its row, and the stretch slope to 14.45 counts per pF.
     - serious
     - Every parasitic on the Cp1 node counts as Cp1, and the model takes the effective Cp1 from the
       transfer network's measured step. Cp1 is drawn at 5.55 um square so that the count centres at 160
       on the extracted core.
     - Row ``count_typical`` at tt on the extracted core, row ``step`` of ``signoff/core.toml``, and the
       model bench (row ``model_agreement``).
   * - R3
     - At ss, 0 C the reference's time constant is 22 to 45 us, and the boost copy's mismatch leaves up to
       4 mV (1.5 counts) at the first trip, so the first conversion is not valid.
     - serious
     - The main stack's time constant is 8.9 us at ss, 0 C, 1.08 V (budget 15 us), the boost is held for
       the cycles of WAKE (64, and 48 since G5), and the step at the boost's release is 0.40 mV sigma (100 fixed-seed operating points
       in plain ngspice outside CI, schematic).
     - ``reference`` bench (row ``startup``) at every corner, ``wake`` bench (row ``wake``) at ss, the
       ``yield`` bench's rows ``reference_ratio`` and ``release_step`` on 30 fixed seeds, and ``make
       wake-mismatch`` (the wake bench at ss on three fixed seeds, recorded in the datasheet).
   * - R4
     - The input pair's channel charge kicks a 2 pF reference by 3.1 mV against 0.6 mV on the pin, and the
       difference drifts by 0.7 count between 1.2 V, 27 C and 1.32 V, 70 C.
     - serious
     - The reference filter is 5.8 pF of cap_cmim, and the comparator is judged with the pin model on one
       input and the reference block on the other.
     - ``comparator`` bench (row ``resolve``) and ``false_alarm`` bench, at every corner.
   * - R5
     - A fixed offset adds 2 Vos/(a VDD) counts, so 17 mV of untrimmed offset moves the count by 0.8
       between 1.2 V and 1.08 V, which no corner run can see.
     - serious
     - The term is in the false-alarm budget.
     - ``make supply-offsets``: the model over supply on the three-sigma die of the 30 yield samples,
       recorded in the datasheet.
   * - R6
     - The yield ratio had no defined denominator, and the planted Cp1 fault left Cp1 unchanged.
     - serious
     - The ratio is taken against 160. Once the transfer network was drawn a schematic Cp1 fault would no
       longer be simulated (F2), so the circuit fault that moves a model figure is vref taken one device up
       the reference stack.
     - The ``yield`` row (the model's count over 160 for each of 30 samples) and the planted fault
       ``reference_tap_up``, which it catches.
   * - R7
     - The CI plan assumed a minute for a whole-circuit run that may take several times that.
     - serious
     - ``false_alarm`` converts the corner's five conditions in one bench run, side by side. One
       whole-circuit run is timed and the CI plan is redone from it.
     - The timed runs and the CI time in the README (wall time and core-minutes of the final CI run).
   * - R8
     - At ff with bcs capacitors an 11 pF pin needs about 196 counts, so a fixed 60 us run gives no
       ``valid``.
     - minor
     - Each whole-circuit run stops at the expected count for its capacitor corner plus 10%.
     - ``conversion`` bench at ff.
   * - R9
     - A minimum S1 already injects 0.6% of a step, so an injection bar of 0.3% fails a block whose count
       barely moves.
     - minor
     - Injection is a fixed count offset, with a drift budget of 0.2 count.
     - ``false_alarm`` bench, and the ``transfer`` bench's row ``transfer_drift`` at the supply and
       temperature extremes of every corner. The drift is met at tt and ss and unmet at ff (1.41 counts),
       where off leakage and S3's gate current, not injection, move the step; it stands in
       ``signoff/pending`` after three recorded attempts.
   * - X1
     - The yield row was read as running at ss and ff.
     - not a fault
     - None. A row with samples and no corners runs at the typical corner alone.
     - None needed.
   * - S1
     - The false-alarm and model-agreement rows have a maximum of 3 and no minimum. A signed difference
       (extreme minus reference, model minus transistors) of -8 counts would pass.
     - serious
     - Both figures are absolute differences.
     - ``allodet.measure.shift`` and its test with unequal counts in both orders, used by both benches.
   * - F1, V1
     - A whole-circuit conversion took about 17 core-minutes, and CI 225 core-minutes. With the extracted
       core, the mismatch runs, the model and the remaining faults it would pass 139 minutes on a
       two-core machine, against CI's 120.
     - serious
     - ``xtrtol=7`` for every run, and a phase generator whose clock stops while no conversion is
       pending. The block mismatch runs share one ``yield`` bench of 30 samples. The whole-circuit decks
       then moved to ``reltol=2e-4`` and a damped trapezoidal rule and stop 0.4 us after their last
       conversion, and the transfer bench from gear to the damped trapezoidal rule, each checked side by side
       against the earlier settings.
     - ``.ci/run`` prints the wall time and the core-minutes of every process it started, and the README
       records them for the final CI run.
   * - F2
     - A planted fault in the schematic of a drawn cell changes nothing that is simulated, because every
       bench then simulates the extraction.
     - serious
     - The comparator fault patches the layout script. The second circuit fault is in the phase generator,
       which stays schematic.
     - The faults ``comparator_latch_open`` (row ``resolve``) and ``phases_short_delay`` (row
       ``non_overlap``) in ``signoff/allodet.toml``.
   * - F3
     - Every femtofarad of extracted wiring on the Cp1 node lowers the count by about 3, so a drawn node
       4 fF heavier than the estimate puts the count near 148.
     - serious
     - The layout keeps Cp1's top metal 1.4 um inside the MIM, and Cp1 was shrunk to 5.55 um, so that the
       MIM and its wiring equal the schematic's.
     - Row ``count_typical`` on the extracted core, and row ``step`` of ``signoff/core.toml``.
   * - F4
     - The reference stack's current rises to 7.3 uA at ff, 70 C, 1.32 V, so a conversion there takes five
       times the energy at tt.
     - minor
     - None, because the specification judges energy at tt. The datasheet gives the energy at every corner.
     - ``conversion`` bench at every corner.
   * - F5
     - The single-conversion deck with a 20 pF pin stopped with 'timestep too small' in the pad's ESD
       diode when d_cosim forced trtol to 1.
     - serious
     - The whole-circuit decks run with ``xtrtol=7``, a damped trapezoidal rule (``xmu=0.45``) and no step
       cap above their 5 ns .tran step; every run that stopped in the diode had such a cap. The cause was
       not isolated (removing the diode's series resistance in a scratch copy did not cure it).
     - ``make pins`` (formerly ``make pin20``), the whole circuit at 5, 15 and 20 pF at each corner, recorded in
       the datasheet. The step collapse itself was traced later (K7).
   * - V2
     - In the core configuration every listed cell of a bench needs a layout, and the comparator and
       transfer benches hold the reference and the phase generator, which stay schematic.
     - serious
     - Those decks include the two schematic blocks themselves as bench circuitry, and the core
       configuration lists only the drawn cells.
     - ``signoff/core.toml``, rows ``resolve`` and ``step``.
   * - V3
     - An open pin keeps only the pad's capacitance, about 10 counts with TAMPER low, so a logic bench
       that expects an overflow there fails on correct RTL.
     - minor
     - The expected results are an open pin near 10 counts, a pin shorted to ground at 511 with TAMPER,
       and a pin shorted to the supply tripping at once.
     - The logic bench (row ``logic_bench``), which checks all three pin faults.
   * - V4
     - With the core drawn, the noise figure and the yield's block runs come from the extraction, while the
       specification names them on the schematic.
     - minor
     - They are labelled extracted, and their schematic values are recorded from ``signoff sim
       --schematic``.
     - The datasheet's figures table.
   * - V5
     - The wake figure ended at the start of the first conversion's reset, and counting starts four cycles
       later.
     - minor
     - The figure ends at the fall of ``rst`` that starts the first transfer.
     - ``wake`` bench (``allodet.measure.released`` and its test).
   * - G1
     - CI took 142.2 core-minutes and 4357 s on two cores of a machine whose machine-speed figure is 52 s,
       about 125 minutes on a machine at half that speed, over CI's 120. Half of every whole-circuit run's
       transistors were the phase generator and 28 were kit buffers of the bench.
     - serious
     - The phase generator has 58 transistors in place of 98, the whole-circuit harness simulates no kit
       buffer, and the false-alarm row converts 15 times in place of 24 (G7). CI is judged on two cores
       against the same day's machine-speed figure, at most 60 seconds of CI for each of its seconds.
     - The two-core CI run recorded in the README with its machine-speed figure and ratio, and
       ``ci_time`` in ``signoff/pending`` while the ratio is over 60.
   * - G2
     - The reference and the phase generator are schematics with estimated wire loads, and their planted
       faults would stop being simulated once they are drawn.
     - serious
     - Both blocks are drawn by Magic scripts (``layout/allodet_reference.tcl``,
       ``layout/allodet_phases.tcl``), lose their wire estimates and have layout keys in every
       configuration, so every bench simulates four extracted blocks. The reference-tap fault moves the
       vref tap in the reference's script, and the short-delay fault draws the two delay devices at
       0.13 um in the phase generator's.
     - ``signoff/core.toml``: DRC and LVS of all four cells, row ``startup`` on the reference and row
       ``non_overlap`` on the phase generator at every corner, and the short-delay fault caught there.
       ``signoff/allodet.toml``: the reference-tap fault caught by ``yield`` and the short-delay fault by
       ``non_overlap``.
   * - G3
     - A pin that loses capacitance (a cut trace, a lifted bond, an open pin at about 10 counts) never
       raises TAMPER.
     - serious
     - A static ``window`` input of the control: with it high TAMPER also rises when count + threshold
       <= baseline, which cannot wrap round when the threshold exceeds the baseline. The model's top, the
       flow's constraints and the datasheet take the input.
     - Row ``logic_bench``, whose cases run in both modes (open pin, a 1 pF loss, a count of exactly
       baseline - threshold and one above it, threshold over baseline, ``window`` changed between
       conversions), with ``tests/faults/window_lower_off_by_one.patch`` caught by it; row ``open_pin``, a
       whole-circuit conversion at tt with the pin cut behind the pad in window mode.
   * - G4
     - ``pin_fault`` and ``stale_trip`` were ports of the real-number model, a view that an SoC team takes
       for its own benches.
     - minor
     - The model has the analog side's ports alone. The logic bench forces the pin faults on the model's
       pin voltage and holds ``trip`` high from each rise of ``rst`` for the stale-decision case.
     - The logic bench (row ``logic_bench``) with every earlier case kept.
   * - G5
     - ``wake`` has 10% of margin at ss, 0 C, 1.08 V, set by the 64 cycles of WAKE.
     - minor
     - WAKE is 48 cycles (12 us of boost), from the drawn reference's settling in 9.12 us at ss, 0 C,
       1.08 V, which leaves about 3 us, and the reference bench holds the boost for the same 12 us. The harness's current
       tolerance is 10 pA, with which the wake seeds that stopped with 'timestep too small' convert.
     - Row ``wake`` and ``make wake-mismatch`` (three fixed seeds, first count equal to the next); the
       release step of row ``release_step`` in the ``yield`` bench.
   * - G6
     - The reference's discharge device is 1 um long for low leakage, but the kit's halo implants make a
       longer thin-oxide channel leak more.
     - minor
     - The device is 0.3 um by 0.13 um. At ff, 70 C and 0.66 V an off 0.3 um wide device leaks 0.20 nA at
       0.13 um, 1.5 nA at 0.3 um and 2.68 nA at 1 um (operating points of single devices in plain ngspice
       on 2026-12-24), and the shorter device moved vref by under 0.03 mV at ff.
     - The reference's comment beside the device, and row ``reference_ratio`` of the ``yield`` bench.
   * - G7
     - The false-alarm bench ran once for each extreme and converted the corner's nominal count again each
       time, 24 whole-circuit conversions and half of CI.
     - serious
     - The row is relocked as one bench run a corner. ``allodet/false_alarm.py`` converts at 1.2 V and
       27 C and at the four extremes, side by side on the cores the bench may use, and prints each count
       under its condition's name and the largest shift.
     - Row ``false_alarm``, whose five counts at each corner are in the report, and
       ``tests/test_false_alarm.py``.
   * - H1
     - With the requests re-timed in the logic, a gate that changes at the closing edge of the block's
       latch moves the first phi2 by half a cycle under a nanosecond of clock skew.
     - serious
     - phi1's gate comes from a falling-edge register through a latch open while the clock is low, and the
       gates of phi2 and ``latch`` from rising-edge registers through latches open while it is high, so
       each gate changes half a cycle from its latch's closing edge. The latency from request to phase is
       ``PHASE_DELAY`` in the RTL and follows from the gate latches in the model.
     - ``make skew``, the whole circuit at tt with the logic's clock a quarter cycle early and late
       (counts and narrowest phases in the datasheet), the logic bench's gate-timing monitors, and the
       flow's output constraints, which allow a quarter cycle of skew.
   * - H2
     - With the block's clock stopped while idle, its latches keep what they last held, so at power-up or
       after ``enable`` drops ``rst`` can stay low and phi2 and ``latch`` high.
     - serious
     - ``clock_on`` from the control enables the block's clock. It is set while ``rst_n`` is low and with
       the first request, and cleared one cycle after the gates fall, so every latch is written to its
       idle value before the clock stops.
     - The logic bench's power-up and enable-drop cases, and ``make idle``, the phase generator from every
       gate latched on at power-up and after ``enable`` drops in COUNT at each corner (datasheet).
   * - H3
     - The phase generator's energy is in its delay inverters, whose two 8 um long devices load the clock
       path every cycle.
     - serious
     - Only the device that times a gap is long, at the minimum width. The rest of the block's energy is
       in the phase loads and in the slow edges of the delays, so the block stays over its 50 pJ budget
       (``signoff/pending``, with the attempts in ``doc/failures.rst``).
     - ``make energy`` (datasheet) and row ``non_overlap`` at every extreme.
   * - H4
     - Removing the six latches alone leaves 50 transistors, and three switched-feedback latches bring the
       block to 74.
     - serious
     - The clock enable from the control removes the idle logic, and phi1's gate is folded into the
       non-overlap nor: 58 transistors.
     - ``tests/test_blocks.py``, which counts the block's transistors (at most 60).
   * - P1
     - A differential probe adds about 1 pF to both pins of the pair. Both counts move alike, so the
       difference of the shifts stays near 0 and TAMPER stays low where the single variant flags the
       probe.
     - serious
     - In pair mode each channel's own upper compare, count >= baseline + threshold, is ORed into TAMPER
       beside the difference compare and either overflow.
     - The logic bench's pair case with a probe on both pins, and the cases in which only the difference
       can flag a probe (both baselines enrolled above the counts).
   * - P2
     - With ``pair`` low pin B is held at ground and the capacitance between the pins loads pin A in full,
       and with ``pair`` high pin B follows pin A. Channel A's count differs by 15.2 counts a pF of it
       between the modes, so a baseline enrolled in one mode raises TAMPER in the other.
     - serious
     - ``pair`` is taken on the step out of OFF after ``enable`` rises and held until ``enable`` falls,
       and both baselines are enrolled again after a change of mode. Every pair bench carries 0.5 pF
       between the pins (``benches/pair_harness.sp``).
     - The logic bench's cases that raise and drop ``pair`` while enabled (the mode changes only at the
       next ``enable``), and row ``pair_probe`` with the 0.5 pF.
   * - P3
     - Channel B's vref net misnamed in the pair wiring is held at 0 V by the solver's shunt, so
       comparator B trips at once, count_b is about 1 and the difference about 174, which passes a row
       with a lower bound alone.
     - serious
     - Row ``pair_probe`` bounds count - count_b from 10 to 25.
     - ``tests/faults/pair_vref_misnamed.patch``, caught by row ``pair_probe``.
   * - P4
     - The comparators' offset difference (17.6 mV at 3 sigma) is fixed in volts and scales with 1/VDD,
       and corner runs carry no mismatch, so a transistor row on one seed cannot show the drift of the
       difference.
     - serious
     - The drift is judged in fractional counts on the model, fed by both channels' block runs on the
       pair of yield samples whose offsets differ most (row ``pair_drift``), with ``make pair-drift`` as
       a transistor record at tt.
     - Not built yet: row ``pair_drift`` and ``make pair-drift`` come with the pair's drift on the model,
       and stand in ``signoff/pending`` until then.
   * - P5
     - The pair rows on transistors add about 40 core-minutes to CI, and the extracted reference's 75 MOS
       devices, one a finger, are the largest single cost of every whole-circuit run.
     - serious
     - Only ``pair_probe`` runs the pair on transistors, and the reference is drawn with fewer, wider
       fingers: 63 extracted MOS devices in place of 75, against the plan's 40, because the kit's MOS
       model is valid only up to 10 um a finger and the boost stack alone then takes 32 fingers. A third
       attempt at 40 devices, with the stacks resized at the same W/L, missed startup at ss (21.74 us), so
       the target stands in ``signoff/pending`` after three recorded attempts.
     - The reference rows (``startup``, ``reference_ratio``, ``release_step``, ``wake``), ``make sim`` on
       one core before and after (README), and the final two-core CI run against machine-speed.
   * - K1
     - The count moves by about 1.1 counts a nanoampere of pad leakage at 10 pF, and the datasheet states
       no limit.
     - serious
     - The datasheet is to give the external leakage that moves the count by 1 and by the threshold at
       each corner.
     - Not built yet: the whole-circuit runs with 300 and 100 Mohm on the pad come with the datasheet's
       records, and stand in ``signoff/pending`` until then.
   * - K2
     - No false-alarm margin is shown at 20 pF, and the only 20 pF runs were of the earlier phase
       generator.
     - serious
     - ``make pins`` converts 5, 15 and 20 pF at every corner on the design as built. The false-alarm
       record at 20 pF and the threshold's growth with the baseline come with the datasheet's records.
     - ``make pins`` (datasheet, "Large pin capacitance"). The false-alarm record at ff and 20 pF is not
       built yet and stands in ``signoff/pending``.
   * - K3
     - The trip after transfer j is seen on edge j + 3, so COUNT lasts count + 3 cycles and a grounded
       pin's overflow comes 518 cycles after the previous ``valid``, where the timing table said count + 2
       and 129 us.
     - minor
     - The timing table gives ``valid`` to ``valid`` as count + 7 cycles (4 of RESET and 3 of latency),
       and 518 cycles (129.5 us) for an overflow.
     - The logic bench checks the interval between ``valid`` pulses for counts, for overflow of either
       channel and in pair mode, where the later channel sets it.
   * - K4
     - Row ``non_overlap`` judges the narrowest gap against 3 to 15 ns, so its upper limit cannot fail and
       a delay drawn far too long would pass.
     - serious
     - A second row, ``non_overlap_widest``, judges the widest gap against at most 15 ns.
     - Row ``non_overlap_widest`` at every corner and extreme in ``signoff/allodet.toml`` and at every
       corner in ``signoff/core.toml``, where ``tests/faults/phases_long_delay.patch`` (xdelay_low_n drawn
       45 um long) is caught by it alone: the core's transfer bench on that patch gave a widest gap of
       19.9 ns and a narrowest of 6.70 ns at tt, and 25.3 and 8.27 ns at ss (``signoff sim
       signoff/core.toml transfer``, 2026-12-25, extracted phase generator).
   * - K5
     - The bench clock and the control's outputs reached the phase generator's and the reference's gates
       from ideal sources.
     - minor
     - Every whole-circuit bench drives the block's clock through 1.1 kohm, the output resistance of the
       clock tree's root buffer (sg13g2_buf_8), and the control's seven outputs to the blocks through
       6.4 kohm, that of the sg13g2_buf_1 that drives each of the routed control's ports, each into 10 fF
       of route. Both are the ss figures of a small ngspice run of the kit's cell netlists. No row depends
       on these edges, so the cells themselves are not simulated.
     - The single bench at tt, ss and ff before and after (160, 147 and 174 counts both times, narrowest
       phases within 0.01 ns), the conversion bench at tt (160, 160 and 175, 15.342 counts a pF both
       times), pair_probe at tt (174 and 160 both times), the wake bench at ss and the open_pin bench at
       tt, each unchanged (``signoff sim``, 2026-12-25, four extracted blocks).
   * - K6
     - The README's simulation-time section and the harness's option comments read as a run diary.
     - minor
     - The README is to give one table of bench costs from the final run, with the history in the failure
       notes.
     - Not built yet: comes with the datasheet's records, and stands in ``signoff/pending`` until then.
   * - K7
     - At ss with a 15 pF or a 5 pF pin a whole-circuit conversion stopped with 'timestep too small' in
       the pad's upper ESD diode inside the deck's stop-and-resume loop, and the deck then resumed, the
       co-simulated logic could not rerun, and ngspice slept until the bench's time limit.
     - serious
     - The drive deck checks after each run and resume that its stop point or the end of the .tran was
       reached, and otherwise prints an error with the time reached and quits with exit status 1. The
       abort was traced to a step grown to over 4 ns about 6 ns after a falling clock edge, while the phase
       generator's delay nodes slew, from which Newton returned a non-finite iterate that no smaller step
       recovered (failure notes, "Aborted conversions that hung the whole-circuit decks"). A pulse source
       in the drive deck puts breakpoints 3 to 7 ns after each falling clock edge, so the step restarts
       small there.
     - ``make pins`` (5, 15 and 20 pF at tt, ss and ff through the single bench, each beside the model's
       count, datasheet "Large pin capacitance"), ``make abort`` (the single bench at tt with an analysis
       forced to abort by ``tests/faults/drive_abort.patch``, which must end on the deck's error line
       within its time limit), and ``tests/test_post.py`` and ``tests/test_false_alarm.py``, which give an
       error and no figure for an aborted deck.
