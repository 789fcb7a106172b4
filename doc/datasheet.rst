Allodet datasheet
=================

Allodet converts the capacitance of one package pin into a count of 4 MHz clock cycles and raises
TAMPER when the count exceeds a stored baseline by a threshold, and in window mode also when it falls
below the baseline by the threshold. It runs from one supply of 1.08 to 1.32 V
over 0 to 70 C on IHP SG13G2 thin-oxide devices.

The IP comes in two variants from the same blocks and RTL. ``allodet_analog`` is one channel and the
reference. ``allodet_pair`` adds a second channel on a differential pin pair (pin B), converted at the
same time from the same clock and reference, and judges a probe on the difference of the two channels'
shifts from their baselines (section "Pair variant"). The control logic serves both, and its ``pair``
input selects the mode.

Operation
---------

While ``enable`` is low the reference and the phases are off, and the pin is held at ground. After
``enable`` rises the control logic synchronises it in two cycles and holds the reference on with its
wake-up boost for 48 cycles. Conversions then follow back to back. Each begins with four reset cycles, in
which the pin and Cp2 are held at ground, Cp1 is charged on every phi1 and the comparator is clocked with
its output latch cleared. In COUNT every cycle makes one transfer: Cp1 is charged to VDD and Cp2 shares
with the pin in phi1, and Cp1 shares with Cp2 in phi2 while the comparator compares the isolated pin with
vref. The count is the number of phi1 transfers up to the first decision with the pin above vref. COUNT
ends there or at 511. ``count`` is then updated, ``valid`` is asserted for one cycle, and ``tamper``
becomes (count >= baseline + threshold) or overflow, or with ``window`` high also (count <= baseline -
threshold). A drop of ``enable`` ends the conversion at once, and
``count`` and ``tamper`` keep their values.

The first conversion's reset starts 50 cycles (12.5 us) after ``enable``. The control logic drives the phase
generator with one gate for phi1, one for phi2 and ``rst``, one for the comparator's ``latch``, and a
clock enable. The phase generator takes each gate through a latch that is open only in the half cycle in
which the phases it gates are off, and runs its clock only while the enable is high, so it draws no
switching power while the detector is off and holds every phase off with ``rst`` high.

With ``window`` low only a rise in capacitance is flagged. A count below the baseline, as from a cut
trace, a lifted bond or an open pin, never raises ``tamper``. With ``window`` high the compare has a lower
bound of baseline - threshold, and a count at or below it raises ``tamper``, so a pin that loses
capacitance is flagged. When the threshold exceeds the baseline the lower bound is 0 and does not wrap
round, and since every conversion counts at least 1 the lower compare then never fires. A pin shorted to
ground never reaches vref, so its conversion ends at 511 and the overflow raises ``tamper`` in both modes.
A pin shorted to the supply trips at the first decision.

The table gives the pin conditions against ``tamper`` for a baseline of 160, the 10 pF count at tt, and a
threshold of 5. The counts on transistors are from the four extracted blocks at tt.

.. list-table::
   :header-rows: 1

   * - Pin
     - Count at tt
     - Source of the count
     - ``tamper``, window low
     - ``tamper``, window high
   * - 10 pF, enrolled
     - 160
     - conversion bench, final CI run
     - low
     - low
   * - probe, 11 pF
     - 175
     - conversion bench, final CI run
     - high
     - high
   * - lost 1 pF, 9 pF
     - 145
     - single bench at 9 pF (``signoff sim signoff/allodet.toml single --corner tt --at cpin=9p``, 2026-12-24, commit "Harness abstol of 10 pA")
     - low
     - high for a threshold up to 15
   * - open, the pad alone
     - 11
     - ``open_pin`` bench (``signoff sim signoff/allodet.toml open_pin --corner tt``, 2026-12-24, commit "Harness abstol of 10 pA")
     - low
     - high
   * - shorted to ground
     - 511, overflow
     - model (logic bench)
     - high
     - high
   * - shorted to the supply
     - 1
     - model (logic bench)
     - low
     - high

The logic bench checks every row in both modes, with the counts of its model. On transistors the
conversion bench shows the first two rows with ``window`` low, and the ``open_pin`` bench shows the open
pin with ``window`` high. The SoC stand-in of the whole-circuit benches, ``tb/allodet_soc.sv``, takes
``window`` and a choice of baseline from the deck: the ``open_pin`` bench ties both high, for ``window``
high and the baseline of 160 stored at enrolment, with a threshold of 5, and its pin model is cut to the
pad with the kit's ESD pair. In that run the open pin counted 11 with ``tamper`` high, against 10 from the
logic bench's model. The other benches tie both low, so the stand-in enrols the first conversion's
count with ``window`` low; the 9 pF run was one of them, so only its count is taken.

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
   * - window
     - input
     - high for window mode, which adds the lower bound of the tamper compare; held static by the SoC
   * - count[8:0], valid, tamper
     - output
     - last conversion
   * - pin_b
     - analog
     - pad node of the pair's second pin (``allodet_pair`` only)
   * - pair
     - input
     - high converts both pins, low runs channel A alone; taken when ``enable`` rises
   * - baseline_b[8:0]
     - input
     - channel B's enrolled count, held static by the SoC
   * - count_b[8:0]
     - output
     - channel B's last count, 0 in single mode

The comparator block has a ``clear`` input in addition to the ports of the plan. It is driven by the
phase generator's ``rst``, which is high while the detector is off and through every reset.

Timing
------

.. list-table::
   :header-rows: 1

   * - Interval
     - Cycles of clk
     - Time at 4 MHz
   * - ``enable`` to the first reset (synchroniser and WAKE)
     - 50
     - 12.5 us
   * - reset before each conversion
     - 4
     - 1 us
   * - COUNT
     - count + 3
     - 40.75 us at a count of 160
   * - ``valid`` to ``valid``, back to back
     - count + 7
     - 41.75 us at a count of 160
   * - ``valid`` pulse
     - 1
     - 250 ns
   * - ``valid`` to ``valid`` when a pin is grounded (overflow)
     - 518
     - 129.5 us

The trip after transfer j is seen on the edge j + 3 of COUNT, through the gate register and the two
stages of the trip synchroniser. In pair mode the channel that trips later sets both intervals. The
logic bench checks the interval between ``valid`` pulses for back-to-back counts and for the overflow of
either channel. On transistors the conversion bench, with its four extracted blocks, measured 167, 154
and 181 cycles from one ``valid`` to the next for counts of 160, 147 and 174 at tt, ss and ff (the final CI run of 2026-12-25 on the commit "Offset deck: rshunt beside abstol, as in the harness").

``count``, ``count_b``, ``valid`` and ``tamper`` change on the rising edge of clk. ``baseline``,
``baseline_b``, ``threshold`` and ``window`` are read on the edge that ends COUNT and must be held static by
the SoC. ``pair`` is read on the edge that leaves OFF, two cycles after ``enable`` rises.

Pair variant
------------

``allodet_pair`` (``blocks/allodet_pair.sp``) holds the reference and two channels. Each channel
(``blocks/allodet_channel.sp``) is the drawn phase generator, transfer network and comparator with their
estimated wiring, the same subcircuit that ``allodet_analog`` holds, and the two comparators share vref.
Both phase generators take the same three gates from the control, and channel B has its own clock
enable, ``clock_on_b``.

``pair`` is taken on the step out of OFF, two cycles after ``enable`` rises, and held until ``enable``
falls, so the mode changes only while both clocks are stopped. Both baselines must be enrolled again
after a change of mode, because the capacitance between the two pins loads pin A in full while pin B is
held at ground and hardly at all while pin B follows pin A: channel A's count moves by about 15 counts a
pF of it between the modes.

With ``pair`` low the control behaves as the single variant and ``clock_on_b`` stays low, so channel B
holds its phases off with ``rst`` high and pin B at ground, and ``count_b`` reads 0. With ``pair`` high
each channel has its own trip synchroniser and takes its count at its own first trip, and COUNT ends
when both have tripped or at 511. ``tamper`` is then raised by any of:

- a difference of the shifts, ``|(count - baseline) - (count_b - baseline_b)| >= threshold``;
- either channel's own upper compare, count >= baseline + threshold, so that a probe on both pins of
  the pair, which moves both counts alike, is still flagged;
- the overflow of either channel;
- with ``window`` high, either count at or below its baseline - threshold.

Each channel's shift, count - baseline, is formed in 11 signed bits, which hold every count less every
baseline and the difference of two shifts, so no compare wraps round. The single variant's compares are
the same shifts against +threshold and -threshold.

Supply, temperature, process and reference drift move both counts alike, and a probe on one pin moves
the difference by about 15 counts a pF at tt. The row ``pair_probe`` converts once at each corner with
pin A at 11 pF, pin B at 10 pF, 0.5 pF between the pins (``benches/pair_harness.sp``) and both
baselines stored at 160, and judges count - count_b from 10 to 25 with ``tamper`` high. Its upper bound
fails a channel B that trips at once or never.

The table gives ``pair_probe`` at each corner, with the four extracted blocks in each channel
(the final CI run of 2026-12-25 on the commit "Offset deck: rshunt beside abstol, as in the harness"). The energy is that of the pair conversion from the analog supply, against a budget of 300 pJ at
tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - count, pin A at 11 pF
     - count_b, pin B at 10 pF
     - count - count_b
     - ``tamper``
     - Energy
   * - tt
     - 174
     - 160
     - 14
     - high
     - 286.7 pJ
   * - ss
     - 161
     - 148
     - 13
     - high
     - 176.2 pJ
   * - ff
     - 190
     - 174
     - 16
     - high
     - 924.6 pJ

Pin A counts one less than a lone 11 pF pin at tt and ff (174 against 175, 190 against 191), and channel
B one more than a lone 10 pF pin at ss (148 against 147), because the 0.5 pF between the pins carries
charge from pin B, which rises faster, to pin A. At ff
the reference stack's subthreshold current sets the energy, as in the single variant. A corner run
carries no mismatch, so the two channels are identical and the difference cannot drift here. The drift of
the difference over supply and temperature on a mismatched die is judged on the model and is not built
yet (``signoff/pending``). With channel B's vref net misnamed in the pair wiring (the planted fault
``tests/faults/pair_vref_misnamed.patch``) a scratch run at tt counted 174 and 38, a difference of 136.

Figures
-------

The figures of every row are given in the README, each with its source and the run that made it. The
four analog blocks are drawn, and every bench simulates their extracted netlists (capacitance only). The
wiring between blocks carries an estimated 10 fF on each net and 50 fF on the pin route.
In the whole-circuit benches the control's outputs reach the blocks through 6.4 kohm, the output
resistance of the sg13g2_buf_1 on each port of the routed control, and the clock through the 1.1 kohm of
sg13g2_buf_8, the flow's clock root buffer, each into an estimated 10 fF route. Both resistances are
the cells' 50% delay slopes from 1 to 21 fF, simulated from their transistor netlists at ss.
Figures of the model come from Icarus, fed by block decks on that same mixed netlist, and the logic's from
Icarus and from the routed layout.

A count rests on the comparator's decisions near the trip, which take about a nanosecond each. With the
solver's default charge tolerance a whole-circuit run could cross one in a single step and decide the
wrong way by several millivolts, moving a count by up to 4 (failure notes, "Comparator decisions taken
inside one time step"). The whole-circuit harness therefore carries a decision probe that makes the
step control follow the latch once the pin is within 10% of vref. Side by side with a tenfold tighter
charge tolerance on the single-conversion deck (2026-12-23, extracted core), it gave the same counts:
160 at tt, 147 at ss and 174 at ff. For the same reason the harness copies ``trip`` and ``rst`` into
probes that load nothing, since without them the solver could flip the comparator's output latch within
one step (failure notes, "Comparator output latch flipped inside one time step").

Real-number model
-----------------

``model/allodet_frontend.sv`` has the ports of the analog side, with the pin's capacitance as a real
input. It models the phase generator as built (the gated clock, the three gate latches, and ``rst`` from
the latched phi2 gate), so the phases follow the control's gates with no latency of their own, and it
applies one charge-sharing step on each phase. In phi1 Cp1 is recharged to VDD
and Cp2 shares with the pin, v = (Cp2 v2 + (Cpin + Cpad) vpin) / (Cp2 + Cpin + Cpad). In phi2 Cp1 shares
with Cp2, v2 = (Cp1 VDD + Cp2 v2) / (Cp1 + Cp2), and the comparator sets ``trip`` when the isolated pin
is above REF_RATIO VDD + OFFSET. Reset grounds the pin and Cp2. The headroom then shrinks by
r = 1 - Cs / (Cpin + Cpad + Cp2) a cycle, with Cs the series value of Cp1 and Cp2.

The model takes its parameters at each corner from three block decks, the same ones that the ``yield``
bench runs for each mismatch sample:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - CP1, effective
     - the transfer network's fitted step, ln 2 / -ln r into 10 pF, solved for Cp1 with Cp2 = 500 fF and
       Cpad = 0.1 pF (``allodet.model.effective_cp1``)
   * - REF_RATIO
     - 0.5 plus vref's settled error from VDD/2, over VDD
   * - OFFSET
     - the comparator's input offset, by a binary search with the pin model on inp and the reference on
       inn

The ``model`` bench runs those decks, the model and the whole circuit at 10 pF at each corner. Runs with
the final CI run (extracted core; see the README for the run) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Step (counts)
     - Offset (mV)
     - vref error (mV)
     - Model
     - Transistors
     - error_counts
   * - tt
     - 158.52
     - 0.024
     - -0.021
     - 160
     - 160
     - 0
   * - ss
     - 145.98
     - -0.806
     - 0.010
     - 147
     - 147
     - 0
   * - ff
     - 171.63
     - -0.220
     - 0.062
     - 173
     - 174
     - 1

The count is an integer and a decision that lands within a fraction of a millivolt of the comparator's
threshold can go either way, so the model and the transistors agree to within one count here, against a
limit of 3. An earlier CI run gave 173 on transistors at ff and 148 from the model at ss; the harness
now resolves the comparator's decisions near the trip (see Figures).

``make sweep`` runs the model from 5 to 20 pF at each corner (``benches/records.toml``), fed by that
corner's block decks. The run of 2026-12-23, with the earlier phase generator, gave these counts, with the
slope between neighbouring points:

.. list-table::
   :header-rows: 1

   * - Corner
     - 5 pF
     - 10 pF
     - 11 pF
     - 15 pF
     - 20 pF
     - Counts per pF
   * - tt
     - 85
     - 160
     - 175
     - 235
     - 310
     - 15.0
   * - ss
     - 79
     - 148
     - 162
     - 217
     - 286
     - 13.5 to 14
   * - ff
     - 92
     - 173
     - 189
     - 254
     - 335
     - 16 to 16.5

The whole circuit on transistors gave 308, 284 and 337 counts at 20 pF (``make pin20``, since replaced by
``make pins``), against the model's 310, 286 and 335. The plot is drawn by ``doc/figures/plot_sweep.py`` from the sweep, the
conversion bench's counts at 10 and 11 pF of a CI run before the final one (it gave 174 and 191 at ff,
as did the final run), and ``make pin20`` with the 10 ns step cap, which gave the same 20 pF counts as the final harness.

.. image:: figures/model_sweep.png

Control logic
-------------

``rtl/allodet_control.sv`` is synthesised with sg13g2_stdcell. Its testbench ``tb/allodet_control_tb.sv``
runs it with the model in Icarus and counts failed checks: enrolment of a baseline at 10 pF, a 1 pF probe
that raises ``tamper``, the threshold at baseline plus threshold minus one and exactly, a 1 pF drop that
must not raise ``tamper``, the open, grounded and supply-shorted pin, ``trip`` held high through RESET,
``enable`` dropped mid-conversion and raised again, ``enable`` dropped in COUNT with every gate and
``clock_on`` idle afterwards and the block's latches written first, power-up with the model's latches
unknown, ``rst_n`` asserted mid-run, and back-to-back conversions. With ``window`` low and then high it
converts the 10 pF pin, the probe, a loss of 1 pF, the open and both shorted pins, a count at baseline -
threshold and one above it, and the open and supply-shorted pins with the threshold above the baseline,
where a wrapped lower bound would flag them. It then changes ``window`` between conversions of a 9 pF pin.
A second model drives ``trip_b`` for the pair cases: ``pair`` raised and later dropped while enabled
(taken only at the next ``enable``), enrolment with both channels tripping in one cycle, either channel
first, a probe on pin A, on pin B and on both, a probe on both pins that only one channel's own upper
compare flags, the same single-pin probes after a common drift that leaves only the difference to flag
them, a common change below the threshold, a difference at the threshold and one below it with either
sign, either pin and both pins grounded, either channel's overflow with its shift and the difference
below the threshold, either pin shorted to the supply, a stale ``trip_b`` held through reset, window mode
on both channels with either lower compare alone, extreme baselines, ``enable`` dropped with channel A
tripped and channel B still counting, and ``rst_n`` in pair mode. In single mode a monitor checks that ``clock_on_b`` stays low and
channel B's model idle, and in pair mode that it follows ``clock_on``. The bench also checks the
interval between ``valid`` pulses, count + 7 cycles, and 518 for an overflow. Monitors check on every edge that
``phi1_on`` changes only on falling edges and the other gates only on rising ones, and that each gate
equals its request one edge earlier. The bench injects the pin faults by forcing the model's pin voltage
and the stale decision by forcing its ``trip``, so the model carries no test ports. The expected counts come from the model's recurrence. The reset test
``tb/allodet_reset_tb.sv`` starts with every input unknown and then drives seeded random inputs for three
rounds of 700 cycles, and counts output bits that are x or z after reset. Icarus takes the ``default``
branch for an unknown state, so a missing reset on a register that is rewritten before it reaches an
output is not seen by this test.

``flow/run.sh`` runs the stock OpenROAD flow of the PDK platform to detailed routing (no fill, no final
stage) at 40% core utilisation, with repair at the slow and fast Liberty corners, and times the routed
design at both corners on RCX parasitics with 5% early and late derates in the SDC. clk is constrained to
250 ns, each phase gate to the half cycle in which the phase generator's latch takes it with a quarter
cycle of clock skew either way (``clock_on``, ``phi2_on`` and ``latch_on`` within 62.5 ns of the rising
edge, ``phi1_on`` within 62.5 ns of the falling edge, and ``clock_on_b`` as ``clock_on``), and
``enable``, ``trip`` and ``trip_b`` are asynchronous and bounded by a 10 ns maximum delay. One nominal
extraction serves both corners.

Phase generator
---------------

The control logic re-times the requests onto the clock edges, and the phase generator keeps one latch for
each gate. Each gate changes half a cycle away from the edge at which its latch closes.

.. list-table::
   :header-rows: 1

   * - Control output
     - Register
     - Value
     - Latch in the phase generator
   * - ``clock_on``
     - rising edge, set while ``rst_n`` is low
     - set with the first reset request, cleared one cycle after the gates fall
     - none, it gates clk
   * - ``phi1_on``
     - falling edge
     - ``run`` or ``rst_req``
     - open while clk is low
   * - ``phi2_on``
     - rising edge
     - ``run``, one cycle late
     - open while clk is high; the latch drives ``rst`` inverted
   * - ``latch_on``
     - rising edge
     - ``run`` or ``rst_req``, one cycle late
     - open while clk is high

The phases follow the gates with no latency of their own, so transfer j of a conversion has its phi1 in
cycle j of COUNT, and the control subtracts the two cycles of gate register and trip
synchroniser from its cycle count. ``clock_on`` keeps the clock running while ``rst_n`` is low, so
``rst_n`` must be held low for at least one clock cycle to write the latches at power-up.

The block has 58 transistors: the clock gate (6), three switched-feedback latches (24), the non-overlap
nor that gives phi1 and its driver (8), the nand that starts the low-half phases (4), two delay inverters
(4), and the gates and drivers of phi2 and ``latch`` (12). In each delay inverter only the device that
times a gap is long, and at the minimum width of 0.15 um: a 6 um pmos from the fall of phi1 to the
low-half phases, and a 15 um nmos from their end to the next phi1. The gaps from the ``transfer`` bench of
the final CI run (phase generator and transfer network extracted) were 4.20 to 5.12 ns at ff, 4.84 to
6.02 ns at tt and 5.77 to 7.30 ns at ss over the four supply and temperature extremes, each the smaller of
the run at the extreme and the same corner's run at 1.2 V and 27 C. The widest gap of any cycle was
11.0 ns, at ss, 70 C, 1.08 V. The extracted delay nodes carry more capacitance than the schematic's 2 fF
estimates did, which widened the gaps from 3.92 to 4.74 ns at ff before the block was drawn.

``make skew`` runs the single-conversion deck at tt with the logic's clock a quarter cycle (62.5 ns)
early and late against the block's. On 2026-12-24, with the four blocks extracted, both runs counted 160,
as without skew, and the narrowest phi1 and ``latch`` pulses of the conversion were 118.5 and 119.2 ns in
both, so no phase was cut or moved. The same runs with the phase generator and the reference as schematics,
earlier that day, gave 160 counts and 119.2 and 119.5 ns. With the logic late, ``rst`` falls during the first phi1 of COUNT instead of before it,
which moves no charge because Cp2 and the pin are both at ground then.

``make idle`` runs the phase generator with its loads from a power-up in which every gate latch holds
its active value (``rst`` low and ``latch`` high before the first clock edge), through a conversion in
which ``enable`` drops in COUNT. The control's outputs are sources that follow the RTL's timing. On
2026-12-24 (schematic, each corner at its own supply and temperature) ``rst`` was at the supply and
phi1, phi2 and ``latch`` below 0.5 mV from 1 to 2 us after power-up and from 0.7 to 4.7 us after the
gates fell, at tt, ss and ff, with every phase switching during the conversion.

Energy
------

One 10 pF conversion draws 148.1 pJ from the analog supply at tt, 81.6 pJ at ss and 647 pJ at ff
(``conversion`` bench, four extracted blocks; see the README for the run). The specification judges tt
alone. At ff the reference stack's subthreshold current rises to 7.3 uA at 1.32 V and 70 C and dominates.
``make energy`` splits the energy at tt by block, each block on its own ammeter from the analog supply,
over the same window as the energy row. The schematic column is the same bench with
``--schematic``, where the four blocks carry no wiring of their own.

.. list-table::
   :header-rows: 1

   * - Block
     - Extracted (pJ)
     - Schematic (pJ)
     - Budget (pJ)
   * - phase generator and switch drivers
     - 87.4
     - 53.9
     - 50
   * - comparator
     - 22.0
     - 18.3
     - 25
   * - reference
     - 29.9
     - 31.5
     - 48
   * - transfer network, with the charge into the pin
     - 7.8
     - 7.8
     - 13
   * - all four
     - 147.1
     - 111.5
     - 136

``make energy`` and ``signoff sim benches/records.toml energy --corner tt --schematic`` were run on 2026-12-24,
separately from the CI run, and counted 160 (extracted) and 169 (schematic, whose Cp1 carries no wiring). The phase generator is over its budget (``signoff/pending``). Drawn, it carries
about 94 fF of its own wiring on nets that switch every cycle (its extraction, ``signoff extract`` on
2026-12-24), of which the gated clock ``ck_b`` takes
29 fF along the 54 um row, ``low_b`` 18 fF and phi1 16 fF, and this wiring adds 27 pJ to the 60.4 pJ
that the schematic with 2 fF estimates drew (``make energy`` earlier the same day). The six phase nets that leave the block carry 10 fF of
estimated wiring each, about 14 pJ a conversion, and the switch and comparator gates that they drive
about 6 pJ more. Most of the rest is the gate charge of the two long delay devices and the crossover
current of the gates that their slow edges feed. A design with tied-on delay devices drew 49.0 pJ on the
schematic but made the whole-circuit runs unsound (failure notes, "Phase generator over its energy
budget" and "Tied-on delay devices and the solver").


Layout
------

The four analog blocks are drawn by Magic scripts from the kit's device generators (``make layout``).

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
   * - allodet_reference
     - 65.02 um by 63.20 um
     - 4109.3 um2
     - 196.69 fF
   * - allodet_phases
     - 54.06 um by 10.02 um
     - 541.7 um2
     - 132.32 fF

The area and wiring figures are signoff's ``area_um2`` and ``wiring_fF`` of the core configuration
(``signoff run signoff/core.toml`` of the final CI run, 2026-12-25), and the sizes are the bounding boxes of the GDS. The four
cells take 6281.7 um2, of which the reference's filter sets 4109.3. The control logic's standard cells
take 11015.2 um2 after clock tree synthesis and timing repair, placed in a core of 24251.3 um2 sized for
40% utilisation of the synthesised cells (``signoff sim signoff/allodet.toml flow``, 2026-12-25, with the
pair inputs). The single-channel control before the pair gave 5484.9 um2 in a core of 12154.7 um2. The
pair's second trip synchroniser, its held count, ``count_b`` and the compares of both channels and of
their difference take the rest: 754 cells after synthesis, 61 of them flip-flops (2990 um2). The compares
work on each channel's signed shift from its baseline; the first cut, which compared sums of counts,
baselines and the threshold, took 15271.8 um2 and 1206 cells in the same flow.

In the transfer network, Cp1 sits at the centre of a 6 by 5 array of MIM sites, with S1 and S2 in the site
beside it and the ten Cp2 units around both. A ring of 18 dummy units, their plates tied to vss, surrounds
the array, and all bottom plates are one Metal5 plane on vss. Cp1's top metal is drawn 1.4 um inside the
MIM to keep its coupling to Cp2 small, which leaves 2.82 fF of wiring and coupling on the Cp1 node. In the
comparator the input pair is a common-centroid quad of two rows, each device split into two halves on the
diagonals, with a dummy at each end of both rows, and the p and n halves of the circuit are mirrored.

In the reference the four main-stack devices (28 um by 1 um, three 9.33 um fingers each) form one row, all
in one orientation, in the order xmain_3, xmain_1, xmain_2, xmain_4, so the upper and lower halves of the
divider share one centroid. A one-finger dummy closes each end, with every terminal and its well on vdd.
Each device sits in its own n-well, whose tap below it is strapped to the device's source, and its drain
and gate strap above it reaches the next device's tap through a gap between the wells or, where the next
device is not beside it, on Metal2 or Metal3 over the straps. The boost stack forms a second row of four
devices in their own wells (eight 10 um fingers each), and the switches, the pass pair, the discharge
device and the enable and boost gates form a row of nmos and a row of pmos above them, with a Metal3 track
for each net between the rows. No finger is wider than 10 um, the width up to which the kit's MOS model is
valid, so the extracted reference has 63 MOS devices (``signoff extract signoff/core.toml
allodet_reference``, 2026-12-25), of which 2 are the dummies. The 62 um square filter lies over all of
it, so the devices are wired on Metal1 to Metal4 below its Metal5 plate, and vref reaches the top plate
through a TopMetal1 tab. The reference-tap fault moves the one call that taps vref from the strap of
xmain_2 to that of xmain_1.

The phase generator is one row of pmos in an n-well over one row of nmos, with a Metal3 channel between
them in which each net has its own track. nmos terminals rise to their tracks on Metal2 and pmos terminals
fall on Metal4, so the wiring follows the script's device table. The two long delay devices are single
straight gates beside the gates that they feed, and their nodes take the lowest tracks with the tracks
beside them left empty, which holds late_low to 3.2 fF and late_high_b to 2.35 fF of wiring in the cell's extraction
(``signoff extract``, 2026-12-24). The clock
enters on the west edge, and the drivers sit at the east end, where all seven phase and reset ports leave
on Metal3.

.. image:: figures/allodet_transfer_layout.png

.. image:: figures/allodet_comparator_layout.png

.. image:: figures/allodet_reference_layout.png

.. image:: figures/allodet_phases_layout.png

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
once at the crossings with ``make crossings`` on 2026-12-23, with the earlier phase generator, and was not
run again with this one. Each figure is taken against the same process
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

Mismatch and yield
------------------

The ``yield`` bench runs three block decks on each of 30 fixed-seed mismatch samples at tt (extracted
transfer network, comparator and reference) and feeds each sample's figures to the model at 10 pF. The
model's count over 160, the specification's typical count, is the yield row. The final CI run (see the
README for the run) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Statistic
     - Value
     - Limit
   * - offset_mv
     - sigma
     - 4.14 mV
     - at most 5 mV
   * - ratio_error_mv
     - sigma
     - 0.325 mV
     - at most 3 mV
   * - release_step_mv
     - mean and 3 sigma
     - -0.89 to 0.91 mV
     - -4 to 4 mV
   * - step_counts
     - sigma
     - 0.230 count
     - at most 0.3 count
   * - model_count
     - range, sigma
     - 156 to 162, 1.58 counts
     -
   * - count_ratio
     - mean and 3 sigma
     - 0.968 to 1.028
     - 0.9 to 1.1

The comparator's offset dominates, as the budget expected (1.9 of 2.3 counts in sigma). With the reference
tapped one device up the stack (the planted fault) the ratio is 2.0 on every sample.

The table comes from the reference with four 7 um fingers for each main-stack device. With the redrawn
reference (three 9.33 um fingers each, see Layout), ``signoff sim signoff/allodet.toml yield --corner tt
--samples 30 -j 2`` on 2026-12-25 met every row: offset sigma 3.99 mV, vref ratio error sigma 0.527 mV,
release step -1.52 to 1.38 mV at 3 sigma, step sigma 0.230 count and count ratio 0.971 to 1.034 at 3
sigma. The ratio error and the release step are wider than before (0.325 mV and -0.89 to 0.91 mV), which
was not looked into further. The same bench with the reference-tap fault planted, on 3 samples, gave a
ratio error of 299 mV and a count ratio of 1.95 to 2.12.

``make supply-offsets`` runs the same 30 samples and then the model over supply on the three-sigma die
(last run on 2026-12-23, with the earlier phase generator's timing in the transfer deck),
the mean plus or minus three sigma of the comparator offset and vref's error together, which are fixed in
volts and so move the count as 1/VDD (design review R5). On 2026-12-23 the 30 samples put that die at -11.9 and +11.3 mV. The model's count at 1.08,
1.14, 1.2, 1.26 and 1.32 V was 155, 155, 156, 156 and 156 on the low side and 165, 165, 164, 164 and 164
on the high side, a shift of 1 count over supply on either side, against 0.8 count in the false-alarm
budget for 17 mV. The typical die gave 160 at every supply.

``make wake-mismatch`` ran the wake bench at ss, 0 C, 1.08 V without mismatch and on three fixed seeds on
2026-12-24 with the four blocks extracted, a WAKE of 48 cycles and the harness's current tolerance of 10 pA
(commit "Harness abstol of 10 pA", 712 s on three cores). The first valid conversion came 13.90 us after
``enable`` in all four runs, and its count equalled the next conversion's: 147 and 147 without mismatch and
on seeds 1 and 2, 144 and 144 on seed 3. With WAKE at 64 cycles the same bench gave 17.9 us and the same
counts (seed 3 then in a copy with that tolerance; failure notes, "Seed 3 of the wake bench with the drawn
blocks"). The same seeds with the phase generator and the reference as schematics, earlier that day, gave
147 without mismatch and 146, 147 and 144.

Large pin capacitance
---------------------

``make pins`` runs the single-conversion deck with 5, 15 and 20 pF pins at each corner through the deck's
own stop-and-resume control. The table gives its counts with the four extracted blocks beside the model's
count for the same pin and corner, from the sweep bench of ``benches/records.toml`` (``make sweep``) run
the same day. The pins run was made on the commit "Drive deck: breakpoints 3 to 7 ns after each falling
clock edge" on 2026-12-25. Each pair agrees within 2 counts.

.. list-table::
   :header-rows: 1

   * - Pin
     - Corner
     - Transistors
     - Model
     - Run
   * - 5 pF
     - tt
     - 85
     - 85
     - 2026-12-25
   * - 5 pF
     - ss
     - 79
     - 78
     - 2026-12-25
   * - 5 pF
     - ff
     - 92
     - 92
     - 2026-12-25
   * - 15 pF
     - tt
     - 234
     - 235
     - 2026-12-25
   * - 15 pF
     - ss
     - 215
     - 216
     - 2026-12-25
   * - 15 pF
     - ff
     - 255
     - 254
     - 2026-12-25
   * - 20 pF
     - tt
     - 309
     - 310
     - 2026-12-25
   * - 20 pF
     - ss
     - 284
     - 285
     - 2026-12-25
   * - 20 pF
     - ff
     - 337
     - 335
     - 2026-12-25

The first run of that day, before the drive deck put breakpoints after each falling clock edge, stopped
the 20 pF conversion at ss with 'timestep too small' at 74.88 us and gave the other eight counts
unchanged (failure notes, "Aborted conversions that hung the whole-circuit decks").

When an analysis aborts, the drive deck prints an error with the time reached and quits, so the bench
fails at once. ``make abort`` plants an analysis that cannot converge from 20 us
(``tests/faults/drive_abort.patch``) in a copy of the project and runs the single bench at tt there. On
2026-12-25 the run aborted at 20.25 us and ended on the deck's error line 34 s after it started.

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
     - 4.14
   * - ratio_error_mv, sigma
     - 0.351
     - 0.325
   * - release_step_mv, mean and 3 sigma
     - -1.29 to 1.28
     - -0.89 to 0.91
   * - step_counts, sigma
     - 0.249
     - 0.230

The reference and the phase generator were drawn on 2026-12-24. Their rows of ``signoff/core.toml`` were
run with ``--schematic`` the same day, where the schematics carry no wiring of their own, beside the
extracted runs of ``signoff run signoff/core.toml`` (startup) and of ``signoff sim signoff/core.toml
transfer`` at each corner (gaps and step, final layout). The energy split is in the section on energy.

.. list-table::
   :header-rows: 1

   * - Figure, tt / ss / ff
     - Schematic
     - Extracted
   * - settle_us (startup)
     - 0.385 / 9.08 / 0.052
     - 0.356 / 9.12 / 0.054
   * - gap_ns (non_overlap), nominal supply and temperature
     - 3.63 / 4.40 / 2.96
     - 6.02 / 7.30 / 4.91
   * - step_counts, tt
     - 167.7
     - 158.9

The extracted startup figures are those of the reference with four fingers for each main-stack device.
The redrawn reference gave 0.381, 9.08 and 0.045 us at tt, ss and ff (``signoff sim signoff/core.toml
reference`` at each corner, 2026-12-25, extracted).

The schematic phase generator misses the 3 ns gap at ff by 0.04 ns, because without wiring its two delay
nodes carry only their gates. The extracted delay nodes carry 2.35 and 3.2 fF, which sets the gaps that
the rows judge. The schematic step is 5.5% above the extracted one for the same reason, the transfer
network's own wiring on Cp1.
