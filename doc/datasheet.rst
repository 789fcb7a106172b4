Allodet datasheet
=================

Allodet converts the capacitance of one package pin into a count of 4 MHz clock cycles and raises
TAMPER when the count exceeds a stored baseline by a threshold. It runs from one supply of 1.08 to 1.32 V
over 0 to 70 C on IHP SG13G2 thin-oxide devices.

Operation
---------

While ``enable`` is low the reference and the phases are off, and the pin is held at ground. After
``enable`` rises the control logic synchronises it in two cycles and holds the reference on with its
wake-up boost for 64 cycles. Conversions then follow back to back. Each begins with four reset cycles, in
which the pin and Cp2 are held at ground, Cp1 is charged on every phi1 and the comparator is clocked with
its output latch cleared. In COUNT every cycle makes one transfer: Cp1 is charged to VDD and Cp2 shares
with the pin in phi1, and Cp1 shares with Cp2 in phi2 while the comparator compares the isolated pin with
vref. The count is the number of phi1 transfers up to the first decision with the pin above vref. COUNT
ends there or at 511. ``count`` is then updated, ``valid`` is asserted for one cycle, and ``tamper``
becomes (count >= baseline + threshold) or overflow. A drop of ``enable`` ends the conversion at once, and
``count`` and ``tamper`` keep their values.

The first conversion starts 66 cycles (16.5 us) after ``enable``. The phase generator samples ``run`` and
``rst_req`` on falling clock edges, and again on rising ones for the phases of the low half, so no phase
is ever cut short. Its local clock stops while neither request is pending and both sampled requests are
low, so the phase generator draws no switching power before the first reset.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, one supply for analog and logic
   * - pin
     - analog
     - pad node of the sensed pin
   * - clk
     - input
     - 4 MHz
   * - rst_n
     - input
     - asynchronous reset, active low; must be asserted at power-up
   * - enable
     - input
     - asynchronous, synchronised inside
   * - baseline[8:0], threshold[5:0]
     - input
     - tamper compare, held static by the SoC
   * - count[8:0], valid, tamper
     - output
     - last conversion

The comparator block has a ``clear`` input in addition to the ports of the plan. It is driven by the
phase generator's ``rst``, which is high while the detector is off and through every reset.

Figures
-------

The figures are listed in the README, each with the run that made it. The transfer network and the
comparator are drawn, and every bench simulates their extracted netlists (capacitance only). The reference
and the phase generator are schematics with estimated wire loads (2 fF on each internal net), and the
wiring between blocks carries 10 fF on each net and 50 fF on the pin route.

Energy
------

One 10 pF conversion draws 124.0 pJ from the analog supply at tt, 66.7 pJ at ss and 586 pJ at ff
(``conversion`` bench, final CI run, extracted core). The specification judges tt alone. At ff the
reference stack's subthreshold current rises to 7.3 uA at 1.32 V and 70 C and dominates.

Layout
------

The core is drawn by two Magic scripts from the kit's device generators (``make layout``).

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - Extracted wiring
   * - allodet_transfer
     - 41.92 um by 34.92 um
     - 1463.8 um2
     - 42.87 fF
   * - allodet_comparator
     - 7.50 um by 22.25 um
     - 166.9 um2
     - 39.08 fF

The area and wiring figures are signoff's ``area_um2`` and ``wiring_fF`` of the core configuration
(``signoff run signoff/core.toml`` on 2026-12-23). The two cells together take 1630.7 um2. The reference
(5.8 pF filter of 62 um square) and the phase generator are not drawn.

In the transfer network, Cp1 sits at the centre of a 6 by 5 array of MIM sites, with S1 and S2 in the site
beside it and the ten Cp2 units around both. A ring of 18 dummy units, their plates tied to vss, surrounds
the array, and all bottom plates are one Metal5 plane on vss. Cp1's top metal is drawn 1.4 um inside the
MIM to keep its coupling to Cp2 small, which leaves 2.82 fF of wiring and coupling on the Cp1 node. In the
comparator the input pair is a common-centroid quad of two rows, each device split into two halves on the
diagonals, with a dummy at each end of both rows, and the p and n halves of the circuit are mirrored.

.. image:: figures/allodet_transfer_layout.png

.. image:: figures/allodet_comparator_layout.png

The pictures are drawn by ``doc/figures/plot_layout.py`` from the GDS that ``make layout`` writes.


Crossing conditions
-------------------

The comparator, noise and reference benches were run once outside CI at the crossings that the ranges
allow, with ``signoff sim`` on the schematic of the first circuit, before the core was drawn: ff at 1.08 V, 70 C and at 1.32 V, 0 C; ss at 1.32 V, 70 C
and at 1.08 V, 70 C; and passives against transistors (ss at 1.08 V, 0 C with bcs passives, ff at 1.32 V,
70 C with wcs passives, in a configuration of their own). Every run met its row. The extremes were:

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Where
     - Limit
   * - resolve_ns
     - 6.31
     - ss, 1.08 V, 70 C
     - at most 125
   * - input_noise_mv
     - 0.261
     - ff, 1.08 V, 70 C
     - at most 0.5
   * - settle_us
     - 7.47
     - ss, 1.08 V, 0 C, bcs passives
     - at most 20

The transfer bench (phase generator driving the extracted transfer network into the pin model) was run
once at the crossings with ``make crossings`` on 2026-12-23, with each figure taken against the same process
and passive corner at 1.2 V, 27 C:

.. list-table::
   :header-rows: 1

   * - Crossing
     - drift_counts
     - gap_ns (smallest)
     - gap_ns (widest)
   * - ss, 0 C, 1.08 V
     - 0.060
     - 5.38
     - 7.81
   * - ss, 0 C, 1.32 V
     - 0.008
     - 4.27
     - 6.45
   * - ff, 70 C, 1.08 V
     - 0.948
     - 4.33
     - 7.09
   * - ss, 0 C, 1.08 V, bcs passives
     - 0.098
     - 5.38
     - 7.81
   * - ff, 70 C, 1.32 V, wcs passives
     - 0.861
     - 4.16
     - 5.68

Every gap lies inside 3 to 15 ns. The drift misses its budget of 0.2 count wherever the transistors are
fast and hot, as at the ff corner itself, and stands in ``signoff/pending`` (see the failure notes).

Mismatch
--------

The ``yield`` bench runs three block decks on each of 30 fixed-seed mismatch samples at tt (final CI run,
extracted transfer network and comparator): the comparator's input offset has a sigma of 3.86 mV, vref's
error from VDD/2 a sigma of 0.351 mV, the step at the boost's release lies within -1.29 to 1.28 mV at three
sigma about its mean, and the transfer network's effective step has a sigma of 0.230 count. ``make
wake-mismatch`` ran the wake bench at ss, 0 C, 1.08 V without mismatch and on three fixed seeds on
2026-12-23. Every run gave a first valid conversion 17.9 us after ``enable``, with its count equal to the
next one's: 147 without mismatch and 146, 147 and 145 on the three seeds.

Large pin capacitance
---------------------

``make pin20`` runs the single-conversion deck with a 20 pF pin at each corner, with the time-step settings
of every other run (trapezoidal, ``reltol=1e-4``, ``xtrtol=7``). On 2026-12-23, with the extracted core,
it converted at every corner, to 308 counts at tt, 284 at ss and 337 at ff, against about 311 expected
at tt from the 10 pF count. The three runs took 7 minutes side by side.

Schematic values
----------------

The specification names the noise figure and the yield's block runs on the schematic, while every bench
simulates the extracted core. ``signoff sim --schematic`` of the ``noise`` and ``yield`` benches on
2026-12-23 gave these schematic values, beside the extracted ones of the final CI run:

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - input_noise_mv, tt / ss / ff
     - 0.244 / 0.216 / 0.271
     - 0.213 / 0.189 / 0.242
   * - offset_mv, sigma of 30 samples
     - 3.87
     - 3.86
   * - ratio_error_mv, sigma
     - 0.351
     - 0.351
   * - release_step_mv, mean and 3 sigma
     - -1.29 to 1.28
     - -1.29 to 1.28
   * - step_counts, sigma
     - 0.249
     - 0.230
