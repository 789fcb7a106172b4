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
is ever cut short.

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

The figures are listed in the README, each with the run that made it. All come from the schematic with
estimated wire loads (2 fF on each internal net, 10 fF between blocks, 50 fF on the pin route). No block is
drawn yet, so no figure comes from an extracted layout and no area is reported.

Crossing conditions
-------------------

The comparator, noise and reference benches were run once outside CI at the crossings that the ranges
allow, with ``signoff sim`` on the schematic: ff at 1.08 V, 70 C and at 1.32 V, 0 C; ss at 1.32 V, 70 C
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

The transfer network and the phase generator have no short bench of their own yet. They meet the supply and
temperature crossings inside the whole circuit, where the false_alarm bench runs all four extremes at each
process corner, but the passive crossings were not run for them (pending item ``transfer_bench``).
