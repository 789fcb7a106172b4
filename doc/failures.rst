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
synchroniser state gave a ``wake`` pulse from 0.30 to 0.55 us. ngspice starts the d_cosim inputs at 0,
which Icarus does not see as a falling edge of ``rst_n``. The benches hold ``rst_n`` low for the first
0.5 us.

Slow reference settling at ss
-----------------------------

The first wake-up boost joined vref through a small transmission gate (0.5 um and 1 um), which was nearly
off at mid-rail at ss, 0 C, 1.08 V, so the boost settled vref slowly. The gate was widened to 2 um and
4 um, and the reference now settles in 9.1 us at ss (``reference`` bench).

Wrong comparator decisions at 1 mV
----------------------------------

A first comparator with a NOR output latch loaded its two latch outputs unequally and decided wrongly at
1 mV. Another version could not block a set while cleared. The output latch was rebuilt from NAND gates
with the clear on both input gates and on the trip_b gate, so both latch outputs see the same load.
