Design failures
===============

Each failure met while the design was built, with its cause and the fix.

Non-overlap gap too short
-------------------------

The first phase generator gave a gap of 0.9 ns between phi1 and phi2 at tt, against at least 3 ns at ff.
Its delay inverters (0.15 um by 1 um) were too fast for their light load. The delay inverters were made
2.5 um long, which gives 3.6 ns at ff, 3.9 ns at tt and 4.8 ns at ss (schematic, plain ngspice runs of
the phase generator and transfer network at each corner).

Decision taken one transfer late
--------------------------------

The first measurement of the comparator decisions sometimes skipped the first transfer of a conversion.
The tables are written on a 5 ns grid, and the fall of phi1 and the rise of latch are only 4 ns apart, so
both could fall between the same two samples. The decision is now the first rise of latch after the rise
of phi1, and ``rst`` is read in the middle of the phi1 pulse.

Conversion start taken at its own end
-------------------------------------

``valid`` rises on the same clock edge as the next conversion's ``rst_req``. The first measurement took
the last rise of ``rst_req`` before ``valid`` as the start of a conversion, which was that same edge, so
every conversion was empty. Edges of ``rst_req`` within 0.1 us of ``valid`` are now given to the next
conversion, and the test table places them as the logic does.

False wake pulse without a reset
--------------------------------

With ``rst_n`` high from the start of a co-simulation, the control logic was never reset, and its unknown
synchroniser state gave a ``wake`` pulse from 0.30 to 0.55 us (a plain ngspice co-simulation at tt with a
stand-in ``trip``). ngspice starts the d_cosim inputs at 0,
which Icarus does not see as a falling edge of ``rst_n``. The benches hold ``rst_n`` low for the first
0.5 us.

Slow reference settling at ss
-----------------------------

The first wake-up boost joined vref through a small transmission gate (0.5 um and 1 um), which was nearly
off at mid-rail at ss, 0 C, 1.08 V, so the boost settled vref slowly. The gate was widened to 2 um and
4 um, and the reference now settles in 9.1 us at ss (``reference`` bench, schematic).

Wrong comparator decisions at 1 mV
----------------------------------

A first comparator with a NOR output latch loaded its two latch outputs unequally and decided wrongly at
1 mV (``comparator`` bench, schematic). Another version could not block a set while cleared. The output latch was rebuilt from NAND gates
with the clear on both input gates and on the trip_b gate, so both latch outputs see the same load.

Co-simulation lost after a reset
--------------------------------

The first false-alarm deck ran its extreme condition, then changed the supply with ``alterparam`` and the
temperature with ``option temp`` after ``reset``, and ran again. The Icarus simulation inside d_cosim
cannot be started again within one ngspice process, so the second run had no control logic and no
conversion. The false-alarm bench is now a command (``allodet/false_alarm.py``) that runs the
single-conversion deck once for each of its five conditions, each in an ngspice process of its own, on the
header and netlist that signoff gives.

Late decisions at reltol 1e-3
-----------------------------

To save time the first whole-circuit run at tt used ``reltol=1e-3``, with an earlier version of the
comparator (``conversion`` bench, schematic). It counted 161, although the pin was already 3.0 mV above vref at the decision after transfer
160. The solver's node tolerance at 1e-3 is about 1 mV, the size of the comparator's input near the trip,
so the decks were moved to ``reltol=1e-4`` with the trapezoidal method (1.6 times as fast as gear there).
With the final comparator at 1e-4 the count at tt is 160 (``conversion`` bench, schematic), the first decision at which the pin is above vref
by more than 0.4 mV. The two causes, the earlier comparator and the tolerance, were not separated by a run.

Operating point failure at ss
-----------------------------

At ss, 0 C with ``reltol=1e-4`` the whole circuit found no operating point, and ngspice named the pad's
ESD diode, whose reverse current is under 1e-17 A there. The pin is undriven at DC until the phase
generator's latches settle. ``.option rshunt=1e12`` in the whole-circuit harness cures it, at a cost of
0.6 pA into the pin.

Pin leakage at ff, 70 C
-----------------------

With one 1 um by 0.5 um NMOS as the pin's reset switch and a 0.3 um by 0.5 um one on Cp2, the 10 pF count
at ff was 182 at 1.32 V, 70 C against 177 at 1.2 V, 27 C, a shift of 5 counts against the limit of 3
(``false_alarm`` bench, schematic). The pin lost about 5 nA and Cp2 about 2.4 nA to the off switches, 50
times the plan's 100 pA. The kit's thin-oxide NMOS has halo implants, so a longer channel leaks more, not
less: 0.64 nA per um at 0.13 um and 5 nA per um at 0.5 um (ff, 70 C, 0.62 V, plain ngspice operating
points of single devices). Each reset switch is now a stack of two 0.3 um by 0.13 um devices, which leaks
65 pA and has 6.5 kohm at ss (the same kind of runs), so the pin's reset time constant is 70 ns. The shift
at ff is now 0 counts at all four extremes, with interpolated crossings within 1 count of each other
(``false_alarm`` bench, schematic).

Non-overlap gap short at ff, 0 C, 1.32 V
----------------------------------------

The first phase generator, with two 2.5 um long delay inverters on each side of its non-overlap loop, gave
a gap of 2.96 ns between latch and phi1 at ff, 0 C, 1.32 V against at least 3 ns (``transfer`` bench,
schematic, the first run of that bench at all twelve extremes). The corner runs at 70 C had hidden it. The
phase generator was rebuilt (see below), and its single delay inverter on each side was first drawn 5 um
long, which gave only 2.16 ns at ff, 70 C, 1.32 V, because one inverter driving one gate input is faster
than two in a chain. At 8 um the gap is 3.51 ns at ff, 0 C, 1.32 V, 4.14 ns at ff, 70 C and 6.2 to 7.0 ns
at ss (plain ngspice runs of the phase generator into the transfer network and comparator, schematic).

Phase generator clocked while idle
----------------------------------

A whole-circuit run spent about 170 time points on every clock cycle before and during WAKE, against 195
to 227 while counting, although the phases were gated off (a 30 us run of the single-conversion deck at
tt with ``rusage``, schematic). The local clock, its latches and the non-overlap loop toggled on every
edge. The phase generator now stops its local clock while neither ``run`` nor ``rst_req`` is pending and
both sampled requests are low. The same 30 us run with the phase generator's clock held off until WAKE
ended took 61.6 s against 80.5 s.

Latch writes lost under mismatch
--------------------------------

To save devices the rebuilt phase generator first used latches with an always-on keeper inverter, 0.15 um
wide and 0.5 um long, in place of a switched feedback path. Two of three fixed-seed mismatch runs of the
wake bench at ss never ended a conversion (``make wake-mismatch``, extracted core): ``rst`` stayed high.
In the last latch of the ``run`` chain the transmission gate raised the storage node only to 0.49 V
against the keeper (plain ngspice run of the phase generator with the kit's mismatch models at ss, 0 C,
1.08 V), and the 0.5 um keeper was stronger than its size suggests, because the kit's halo implants lower
the threshold of longer channels. The latches are back to a feedback path that is switched off while the
latch is transparent, so a write never fights it, and the same runs on four seeds all convert. The
phase generator therefore has 98 transistors, against 94 before the rebuild.

Stray phases from undecided latches
-----------------------------------

At ff the operating point left the phase generator's latches undecided, and the first transfer bench
measured a phi1 pulse before any request and a gap of 503 ns. The measurement now starts at the first rise
of ``rst_req``. The whole-circuit benches hold ``rst_n`` low for 0.5 us and enable the detector at 1.1 us,
so the phases have settled before any conversion.

Time step too small in the pad's ESD diode
------------------------------------------

With the trapezoidal method and ``rshunt``, the transfer bench stopped at tt, 1.2 V, 27 C with 'timestep
too small' in the pad's upper ESD diode, and without ``rshunt`` the operating point failed on that diode at
ss, 0 C, 1.32 V. The block decks (``transfer`` and the yield decks) use gear with ``rshunt=1e12``.

Cp1 coupled to Cp2 in the layout
--------------------------------

The first drawing of the transfer network put 4.07 fF of wiring and coupling on the Cp1 node, 1.84 fF of
it from the sidewall of Cp1's top metal to the Cp2 plates around it (``signoff extract``). That is about
6 counts off centre. The top metal of Cp1 is now drawn 1.4 um inside the MIM, which leaves 2.82 fF, and
Cp1 was shrunk from 5.6 um to 5.55 um square so that the MIM and its wiring stay at the schematic's 48 fF
and 2 fF.

Contacts on narrow devices
--------------------------

For 0.3 um and 0.5 um wide devices with short gates, the kit's Magic generator placed source and drain vias
and gate contacts closer than the Metal1, Metal2 and Via1 spacing rules allow (KLayout DRC of both core
cells). The layout scripts turn those vias off where a terminal needs no Metal2 and move the gate contact
out with ``gate_to_polycont 0.35``.

Step drift at ff, 70 C
----------------------

The transfer bench's effective step at ff, 1.32 V, 70 C is 0.8% larger than at 1.2 V, 27 C, a drift of 1.41
counts on the extracted core (1.61 on the schematic) against the project's own budget of 0.2. Taking one
device group at a time to 0 C in copies of that run recovered 0.60 count for S2, 0.37 for S3's NMOS, 0.26
for the reset stacks and 0.23 for S1, and all of them together left 0.09. A leak's mean does not move the
fitted step, but its change with the pin voltage does: the off currents of S2 in phi1 (0.85 to 1.27 nA) and
S1 in phi2 (0.78 to 0.95 nA) and of the reset stacks act as a conductance of about 1.4 nS on the pin and
Cp2, where 0.19 nS would meet the budget. S3's part is not leakage, since driving its gate below ground
removed only 0.04 count. The first attempt, S1 and S2 stacked as two series devices and the reset stacks
made three deep, gave 0.80 counts in a scratch copy of the extracted netlist and was not adopted.

Further runs on the schematic (plain ngspice copies of the transfer bench, where the design as built gives
1.61) showed that S3's part is gate current through the oxide of its NMOS while it is on (0.37 nA at ff,
falling as the pin rises, 1.9 nS at 1.32 V, 70 C against 0.84 nS at 1.2 V, 27 C), and that S2's PMOS
leaks as much as its NMOS. The second attempt made S1 two 0.15 um devices in series and each half of S2
likewise, narrowed S3's NMOS to 0.5 um and widened its PMOS to 8 um in a well tied to Cp2, and replaced
the pin's reset stack by a link from Cp2 to the pin. It gave 0.113, 0.404, 0.148 and 0.191 counts at the
four ff extremes (1.32 V 70 C, 1.08 V 70 C, 1.32 V 0 C, 1.08 V 0 C), with the pin reset 1.8 times
slower, and was not adopted. The third attempt made S2 three devices deep, split S3's PMOS between a well
on Cp2 and one on the pin to cancel its change with supply, and sized the reset link and a three-deep
stack on Cp2 to reset as fast as today. It gave 0.348, 0.387, 0.036 and 0.037 counts at ff and 0.008 at
tt, 1.32 V, 70 C, and was not adopted. In that design the reset path gives 0.36 of the 0.387 count, and
its leakage scales with its speed: the same circuit with devices sized for a reset 2.8 times slower
reached 0.199 to 0.204 counts, but then four reset cycles leave about 3 mV on the pin, over one count.
Meeting the budget with margin would need a longer RESET in the control logic or reset gates driven below
ground, and neither was tried. The row stands in ``signoff/pending`` as unmet after three attempts, with
1.41 counts as built (extracted) and 0.387 as the best attempt (schematic).

Time step collapse in the pad's ESD diode
-----------------------------------------

To cut simulation time the whole-circuit decks were moved to ``reltol=2e-4`` and a 25 ns step cap. The
10 pF run at ss, 0 C, 1.08 V then stopped at 33 us with 'timestep too small', where the same deck without
the cap had converted. A damped trapezoidal rule (``xmu=0.45``) let that run convert, but the 20 pF run at
ss still stopped at 23.5 us in the pad's upper ESD diode, and with a 10 ns cap a CI run lost the
conversion and wake runs at ss (94 us) and one false-alarm run at tt, 70 C, 1.32 V, all in the same diode.
Setting the diode's series resistance to zero in scratch copies did not cure the 20 pF case, so the cause
is not that internal node, and it was not isolated further. Scratch runs on 2026-12-23 repeated it: the
20 pF run at ss with a 25 ns cap stopped at 23.5 us with and without that resistance, and at 89 us with a
more damped rule (``xmu=0.2``), while the same run with a 10 ns cap converted. Every failing run had a step cap above the
decks' 5 ns .tran step, and no run without one failed, so the harness has no cap and keeps ``reltol=2e-4``
with the damped rule. The run time is cut instead by stopping each run 0.4 us after its last conversion
ends. ``make pin20`` covers the 20 pF case at every corner.

Comparator decisions taken inside one time step
-----------------------------------------------

A scratch copy of the single-conversion deck at tt, with the phase generator's latches changed and the
bench's reset and enable buffers removed, counted 156 where the committed deck counted 160 (both on the
extracted core, side by side on 2026-12-23). The comparator had set ``trip`` with the pin 7.2 mV below
vref, and again at -4.6 mV, then cleared it at -1.9 mV. At that decision the first stage had built 73 mV
the right way, but the solver took one step of 0.9 ns from before the latch started to regenerate to
after it had resolved, and the latch fell the wrong way. The step control judges each charge's error
against at least ``chgtol`` (1e-14 C), more than the whole charge of the latch's outputs, so it never
looked at them. The same slip moved the count with settings that should not matter: ``reltol=3e-4``
gave 156 and ``xmu=0.3`` gave 155, both with the committed circuit. With ``chgtol=1e-15`` every count
came back (160 at tt, 147 at ss, 174 at ff, where the last CI run had 173) at half as much run time
again. The harness now has a decision probe: a copy of the latch's output difference that loads nothing,
charging 1 nF, weighted in once the pin is within 10% of vref, so the step control follows the decisions
near the trip. It gave the same three counts as ``chgtol=1e-15`` with 9% more solver iterations at tt.
The latch change that showed the slip was not kept, because it would have brought back "Latch writes
lost under mismatch" above; the bench's reset and enable buffers stay out (8 devices, about 5% of a
run's time), and the three counts above were made without them.

Phase generator over its energy budget
--------------------------------------

The first cut of the 58-transistor phase generator, with phi1's gate folded into a three-input nor and
only the timing device of each delay inverter long (0.3 um by 9 um pmos, 0.15 um by 13 um nmos), drew
66.5 pJ a conversion at tt against a budget of 50 (``make energy``, 2026-12-24, extracted core), more
than the 62.8 pJ of the block it replaced. In a scratch bench of the block at tt with the transfer network
and lumped comparator loads it drew 0.39 pJ a cycle. Drawing both delay devices at minimum length took
0.12 pJ off it. With a smaller nor, shortening only the delay that feeds it took 0.054 pJ, about half of
it the long gate's charge by its estimated capacitance and the rest crossover current in the nor while
the delay's slow edge passed through its threshold. The six phase nets, with 10 fF of estimated wiring
each, take 0.08 pJ a cycle whatever the block does. With both delay devices at the minimum width of
0.15 um (6 um and 15 um long) and a smaller nor the block bench gave 0.355 pJ a cycle, and the whole
circuit 60.4 pJ a conversion, still over the budget. Three further attempts were recorded, and none was
kept, because each made the whole-circuit runs stop (next note): tied-on delay devices, 49.0 pJ; the
nor at a third of its width with smaller phi1 and ``latch`` drivers, 0.327 pJ a cycle in the block
bench (about 55 pJ), two of eight runs at ss stopped; and 10 fF capacitors on the delayed nodes with
delay devices half as long, 0.352 pJ a cycle, four of eight stopped. The budget stands in
``signoff/pending``.

Tied-on delay devices and the solver
------------------------------------

A third phase generator timed each gap with a long device whose gate was tied on, in series with a
minimum switch at the rail, and left out of the nor that gives phi1 and the nand that gives low_b the
device that opposes each delayed edge, so those nodes floated for the few nanoseconds of the gap and drew
no crossover current. It drew 49.0 pJ a conversion at tt (``make energy``, 2026-12-24), but its
whole-circuit runs were fragile. Seed 2 of ``make wake-mismatch`` at ss stopped with 'timestep too small',
and with the block's clock through a kit buffer so did the nominal false-alarm conversion at tt. In seven
45 us runs at ss with the pin stepped by 3 fF, the comparator's output latch (``trip`` and ``trip_b``)
flipped within one 0.5 ns step with its inputs steady 3 to 9 times in each run, and the comparator cleared
each flip at its next decision. The latch's nodes hold about 6 fC, under the charge floor (``chgtol``,
10 fC) of the step control, as in "Comparator decisions taken inside one time step". With ``reltol=1e-4``
there was no flip, but one of 15 such runs stopped, as did one of seven with gear and with ``xmu`` at 0.3
or 0.4. The two stops that were traced came in the gap, where the delayed node had been kicked to
-0.55 V: the kit's
quasi-static model hands part of a long channel's charge to its drain at once when the channel is turned
on from the source, and the drain here was a node of a few femtofarads. Static gates in place of the
floating nodes stopped four runs of seven. The same runs at ss (45 us, cpin stepped by 3 fF, 2026-12-24)
gave no flip and no stop in eight for the earlier phase generator and in sixteen for the one with long
switching delay devices at minimum width, which also gave none in seven at ff, so the block went back to
switching delays. With those, seed 2 of ``make wake-mismatch`` at ss still stopped at ``reltol=2e-4``, at
43.13 us in the gap after phi1 (the same deck with its nodes saved went past that point and showed the
drain of the long pmos kicked to -0.36 V there), and converted with ``reltol=1e-4`` (next note but one). In a
first trial the long device sat at the rail and the switch at the output, and the gaps fell from about
3.7 ns to 0.1 ns at ff, because the fully inverted long channel, about 30 fF, took the delayed node's
charge at once when the switch closed.

'Too many iterations without convergence' at the first stop
-----------------------------------------------------------

Every whole-circuit log printed "doAnalyses: Too many iterations without convergence" where the first
``stop when time > 1.2u`` of the harness interrupts the run, and "pause requested" at every later stop.
In ngspice's source the operating point first tries plain Newton iterations, and when they run out the
solver stores that message and goes on to gmin stepping, which converges (every log shows "Dynamic gmin
stepping completed"). Nothing clears the stored message, and the first pause prints it in place of its
own. A scratch copy of the single-conversion deck at tt without the first stop (commit 327c1cc, side by
side with the unchanged deck on 2026-12-24) printed the message at its first stop, at 17.75 us, and gave
the same count of 160 and an interpolated crossing of 158.734 against 158.738; at the 162 comparator
decisions the pin less vref differed by at most 0.038 mV, and just before each phi1 the pin by at most
0.43 uV. The waveform after the stop is therefore the same, and the stop stays.

Runs stopped at reltol 2e-4 with the final phase generator
----------------------------------------------------------

The first two-core CI run of the final phase generator (2026-12-24) lost its false-alarm bench at ss: the
conversion at 1.08 V and 70 C stopped with 'timestep too small' at 51.51 us, about 9 ns after a rising
clock edge, where the slow edge of the low-half delay starts phi1. Seed 2 of ``make wake-mismatch`` at
ss stopped the same way at 43.13 us, just after a falling edge. Both decks converted with
``reltol=1e-4``, to 147 counts each, and the false-alarm deck also with ``chgtol=1e-15`` or with a
current tolerance (``abstol``) of 10 pA; with that tolerance the wake deck went past 43.13 us but stopped
at 81.26 us. With ``reltol=1e-4`` eight conversions at ss with the pin stepped by 3 fF met no stop
(45 us each, 2026-12-24). The harness now runs at ``reltol=1e-4``, as the first whole-circuit decks did, which
takes about 13% longer than 2e-4, and ``make wake-mismatch`` then converted on all three seeds (147, 146,
147 and 144 counts without mismatch and on seeds 1 to 3, each equal to the next count).

Table with repeated times
-------------------------

The next two-core CI run, at ``reltol=1e-4``, lost the conversion bench at ff: its table was refused with
"time does not rise". Near 108.5 us the solver had cut its step to a few femtoseconds and recovered, and
wrdata, which prints ten digits, wrote those time points as equal times. ``allodet.measure.read_table``
now drops a row whose time equals the previous one and still refuses time that falls (tests in
``tests/test_measure.py``). The same table then gave 174, 174 and 191 counts.

Coupled delay node in the first drawn phase generator
-----------------------------------------------------

The first layout of the phase generator (2026-12-24) ran late_low for most of the cell's length beside the
phi1 and phi1_off tracks, and its extraction put 14 fF on that node, which the 0.15 um by 15 um delay
device charges. The smallest gap at tt rose to 8.7 ns (``signoff sim signoff/core.toml transfer``). The
two delay devices now sit beside the gates that they feed, and both delay nodes take the lowest tracks of
the channel with the tracks beside them left empty, which leaves 3.2 fF on late_low and 2.35 fF on
late_high_b and gaps of 4.91 to 7.30 ns at the three corners.

Energy of the drawn phase generator
-----------------------------------

The first drawn phase generator drew 102.1 pJ a conversion at tt, against 60.4 pJ as a schematic with
2 fF estimates (``make energy`` in a scratch copy with the block's layout key, 2026-12-24). Its own wiring
on nets that switch every cycle came to about 94 fF, most of it on the gated clock, which runs the 54 um
length of the row to six latch gates and the two phase gates. Placing each latch's devices together and
ordering the tracks by their stubs brought it to 87.4 pJ (``make energy``, four extracted blocks). The
50 pJ budget stays in ``signoff/pending``. A denser cell, with shared diffusion and the latch nets on
local Metal1, is what would reduce it further.

Short-delay fault shorted two tracks
------------------------------------

The first layout script of the phase generator allotted channel tracks from the devices' positions, and
with the two delay devices drawn at 0.13 um, as the planted short-delay fault draws them, late_low and
late_high_b fell on one track and were shorted. The fault then tested a different circuit from the one it
names. The two delay nodes now take separate tracks wherever their spans overlap, and the faulted cell
differs from the clean one in LVS by the two lengths alone.

make reltol without a layout
----------------------------

``make reltol`` builds a copy of the project under ``build/reltol`` and ran the conversion bench there
without building the copy's layout, so with every block drawn it stopped at once on a missing GDS. It
builds the layout of the copy as well now.

Seed 3 of the wake bench with the drawn blocks
----------------------------------------------

With all four blocks extracted, seed 3 of ``make wake-mismatch`` (ss, 0 C, 1.08 V, 2026-12-24) stopped with
'timestep too small' at 26.38 us, 6.5 ns after a rising clock edge in its first conversion, where ngspice
named the pad's upper ESD diode. Without mismatch and on seeds 1 and 2 the bench converted. Copies of the
stopped run with ``abstol=1e-11``, with ``chgtol=1e-15`` or with ``reltol=5e-5`` each ran to the end, with
144 counts in the first two conversions (6.0, 8.7 and 7.1 minutes on one core). An earlier note
(``abstol`` alone on the wake deck at 2e-4) had shown one of them failing later in a run, so the harness
was left unchanged until the next note's runs.

Wake seeds 1 and 2 with a WAKE of 48 cycles
-------------------------------------------

With WAKE at 48 cycles and all four blocks extracted, ``make wake-mismatch`` (ss, 0 C, 1.08 V, 2026-12-24)
converted without mismatch (147 and 147 counts, wake 13.9 us) and on seed 3 (144 and 144), and seeds 1
and 2 stopped with 'timestep too small' at 42.38 and 78.13 us. Copies of both stopped runs converted with
``abstol=1e-11`` (8.0 and 7.6 minutes on one core), ``chgtol=1e-15`` (11.9 and 12.2) or ``reltol=5e-5``
(9.6 and 9.5), each to 147 and 147 counts at 13.9 us. Fix: the harness takes ``abstol=1e-11`` beside
``reltol=1e-4``. The tt conversion of ``make sim`` gave the same count and phase widths with it in 207 s
against 216 s, where ``chgtol=1e-15`` took 322 s and ``reltol=5e-5`` 251 s (scratch copies, one core
each). With it ``make wake-mismatch`` converted all four runs (147, 147, 147 and 144, each equal to the
next conversion's count, wake 13.90 us).

Reference fingers wider than the model's range
----------------------------------------------

To cut the extracted reference from 75 MOS devices to 39, the main-stack devices were first drawn as one
28 um finger each and the boost devices as four 20 um fingers each (2026-12-25). DRC and LVS passed, but
``signoff sim signoff/core.toml reference --corner ss`` gave a settling time of 48.3 us against at most
20, with vref at 0.488 of vdd at the end of the run and a release step of -5.3 mV. The schematic with the
same fingers gave the same. A plain operating point of each stack at ss and 0 C gave 1.3 nA through the
main stack and 30 nA through the boost stack, against 21 nA and 83 nA with 7 um and 10 um fingers, because
the kit's MOS model is valid only up to 10 um a finger and its current falls away above about 14 um. The
wake bench at ss on that layout stopped with 'timestep too small' at 27.9 us, which was not looked into
further. Fix: no finger is wider than 10 um (three 9.33 um fingers for each main-stack device, eight 10 um
fingers for each boost device), which gives 63 devices.

A third attempt (2026-12-25) kept the W/L of each stack with no finger over 10 um: each main-stack device
20 um / 0.71 um in two fingers, each boost device 40 um / 0.25 um in four fingers, and the boost top
switch 20 um in two fingers. The dummies had to go, because with them the cell would have had 42 devices.
The extracted netlist held 40 MOS devices, and DRC and LVS passed. On that layout
``signoff sim signoff/core.toml reference --corner ss`` gave a settling time of 21.7 us against at most
20, with a release step of -2.62 mV, where the 63-device layout gave 9.08 us and -0.21 mV in a run of the
same bench. Plain ngspice runs of both extracted decks, stopped at 13 us, show the cause. The smaller
boost stack still charged vref at the release (515.6, 533.3 and 537.4 mV at 6, 10 and 12.9 us, against
531.4, 538.9 and 539.8 mV with the 63-device layout, 540 mV final), so at ss and 0 C the 0.25 um boost
devices carry less current than their W/L suggests. The main stack then took 9.7 us after the release to
bring vref within 1 mV. The tt and ff corners and the yield and wake benches were not run, and the cell
stays at 63 devices.

Offset search stalled on a yield sample
---------------------------------------

With the reference redrawn with 63 devices, the mismatch draws of the yield samples moved, and sample 4 of
``signoff sim signoff/allodet.toml yield --corner tt --samples 30`` (2026-12-25) stopped in the offset
search with 'timestep too small' at 64 ns, where ngspice named the pad's upper ESD diode, so the bench gave
no figure. A copy of that deck converted with ``abstol=1e-11``, with ``chgtol=1e-15`` or with
``reltol=5e-5`` (offsets of 3.74, 3.74 and 3.69 mV). Fix: the offset deck takes the harness's
``abstol=1e-11``.

Aborted conversions that hung the whole-circuit decks
-----------------------------------------------------

On the commit before the pair variant (8063554), the single-conversion deck at ss with a 15 pF pin stopped
with 'timestep too small' at 63.6312 us, naming the pad's upper ESD diode, in four runs of that netlist.
The deck's loop then resumed the aborted run, which the co-simulated logic cannot follow, and ngspice slept
until the bench's time limit. The last accepted point came 6.3 ns after a falling clock edge, with the pad
and the far side of its route settled to within 0.04 uV and the step grown to 2.2 ns. The next step of
4.4 ns failed, and every retry down to 6e-21 s failed too. With ``set ngdebug`` each retry reported the
node ``decision`` as NaN, the first node after the supplies and clocks that the convergence test reads, and
the run had no NaN before that point. A retry that starts from a non-finite iterate cannot converge at any
step, so the diode is only the first device to flag the poisoned solution. Which device gave the first
non-finite value was not isolated.

On that netlist ``xmu=0.3`` converted the run to 215 counts in 222 s on one core and gear in 281 s, while
``itl4=50`` stopped it at the same time. On the current netlist ``xmu=0.3`` stopped the 10 pF run at ss
at 43.13 us the same way, 6.8 ns after a falling clock edge with NaN at ``decision``, while the phase
generator's delay nodes (``late_high_b``, ``late_low``) were slewing, and the first ``make pins`` with the
harness unchanged stopped the 20 pF run at ss at 74.88 us, 6.2 ns after a falling clock edge. Every stop
came at that point of the cycle, on a step of over 4 ns. Fix: a pulse source in the drive deck puts
breakpoints 3 to 7 ns after each falling clock edge, so the step restarts small through the delay nodes'
slew. With it the 15 pF netlist of 8063554 and the current 20 pF run at ss converted (215 and 284 counts).
The drive deck also checks after each run and resume that its stop point or the end of the .tran was
reached, and otherwise prints an error with the time reached and quits with exit status 1, so an aborted
conversion fails within a minute (``make abort``).

Offset deck operating point at ss with the harness's tolerance
--------------------------------------------------------------

With ``abstol=1e-11`` in the offset deck, which the yield sample of the previous note needed, the model
bench's offset search at ss (0 C, 1.08 V, no mismatch) failed at its operating point on the pad's upper ESD
diode, and every stepping method and the transient start failed after it, so the CI run of 2026-12-25 on
the commit "Design review K7: the deck's abort check" ended with row ``model_agreement`` unmeasured at ss.
The whole-circuit harness had met the same failure earlier and cured it with one picoampere per volt on
every node. Fix: the offset deck takes ``rshunt=1e12`` beside ``abstol``. The model bench at ss then gave
an offset of 0.37 mV and 148 counts from the model against 147 on transistors, and the yield bench at tt on
30 samples gave the same figures as before the change (``signoff sim``, 2026-12-25).

First long-delay fault caught for the wrong reason
--------------------------------------------------

The first cut of the planted fault for ``non_overlap_widest`` drew both delay devices 2.7 times as long
(xdelay_high_p 16 um, xdelay_low_n 40 um). In ``signoff sim signoff/core.toml transfer`` on a patched copy
(2026-12-25) it widened every gap, so the narrowest gap also left its row (16.5 ns at tt), and at ss the
run stopped with 'timestep too small' in the pad's ESD diode, which would also have counted as caught.
Fix: the patch lengthens xdelay_low_n alone (45 um), which moves only the gaps that it times: 19.9 ns
widest against 6.70 ns narrowest at tt and 25.3 against 8.27 ns at ss, both runs converged, so only the
new row catches it.
