# Allodet

Allodet is a pin-tamper detector for a health-patch SoC on IHP SG13G2. It measures the capacitance of one
package pin, about 10 pF, as a count of about 160 clock cycles, and raises TAMPER when a probe adds 1 pF.
A 48 fF cap_cmim capacitor Cp1 is charged to VDD and shares its charge with Cp2 (ten 50 fF units), which
then shares with the pin. Each 4 MHz cycle moves the series value of the two capacitors times the
remaining headroom, so the count to a ratiometric VDD/2 trip is about ln 2 (Cpin + Cp2) / 45.5 fF, some 15
counts per pF. The pin-side switch only loads Cp2, so its parasitics move the step by under one percent.
The technique follows the thesis "Detection of small changes in terminal capacitance for sensing physical
attacks on IoT nodes, using multi-stage charge transfer" (Ch. 4, multi-stage charge transfer).

```
 clk 4 MHz --> phases --phi1,phi2--> transfer network --pin--> comparator --trip--+
 (bench)      (gate latches, rst -->  S1 Cp1 S2 Cp2 S3     |       ^ vref          |
              non-overlap, drivers)                        |    reference VDD/2    |
                  ^ clock_on, phi1_on, phi2_on, latch_on  pad      ^ ref_on, wake  |
                  +------------- conversion control (SystemVerilog) <--------------+
                                  enable, baseline, threshold --> count, valid, tamper
 bench pin: pad -- ESD diodes (kit) -- Rs 100 ohm -- Cpin 10 pF
```

| block | file | contents |
| --- | --- | --- |
| transfer network | `blocks/allodet_transfer.sp`, `layout/allodet_transfer.tcl` | S1, Cp1, S2, Cp2, S3, stacked reset switches on the pin and on Cp2; drawn |
| comparator | `blocks/allodet_comparator.sp`, `layout/allodet_comparator.tcl` | double-tail latch, NMOS input pair, NAND output latch cleared by `rst`; drawn |
| reference | `blocks/allodet_reference.sp` | four diode-connected PMOS with bodies at their sources, 5.8 pF filter, switched boost stack |
| phase generator | `blocks/allodet_phases.sp` | 58 transistors: clock gated by `clock_on`, one latch for each phase gate, non-overlap with one minimum-width long device in each delay, switch drivers |
| wiring | `blocks/allodet_analog.sp` | the four blocks and the estimated wiring between them |
| control | `rtl/allodet_control.sv` | OFF, WAKE (64 cycles), RESET (4 cycles), COUNT; the phase gates and clock enable; count, valid, tamper |
| model | `model/allodet_frontend.sv`, `model/allodet_count.sv` | real-number model of the analog side, and a top that prints its counts |
| logic benches | `tb/allodet_control_tb.sv`, `tb/allodet_reset_tb.sv` | self-checking bench around the control and the model, with the pin faults injected by the bench, reset test |
| flow | `flow/` | the PDK platform's stock OpenROAD flow on the control, to detailed routing |

The transfer network and the comparator are drawn by Magic scripts from the kit's device generators, and
every bench of both configurations simulates their extracted netlists (capacitance only). The reference and
the phase generator are schematics with estimated wire loads.

| cell | size | area | extracted wiring |
| --- | --- | --- | --- |
| allodet_transfer | 41.92 um by 34.92 um | 1463.8 um2 | 42.87 fF |
| allodet_comparator | 7.50 um by 22.25 um | 166.9 um2 | 39.08 fF |

## Results

The figures were made by the final CI run (`.ci/run` in a fresh clone on 2026-12-23 at the commit "Follow
the comparator's decisions near the trip with a probe in the whole-circuit harness, drive rst_n and enable
straight from the bench", `signoff run`
on `signoff/core.toml` and `signoff/allodet.toml`). Each comes from the whole circuit or a block bench with
the transfer network and the comparator extracted and the reference and the phase generator as schematics
(signoff labels such a mixed run "on the schematic"), the control logic in Icarus through d_cosim, and kit
standard cells between them, except where the source column says model, RTL or routed. Figures in
parentheses were printed by the same runs at a corner that the row does not judge. resolve is the slower
of the two signs, and false_alarm, transfer_drift and non_overlap are the worst of the four supply and
temperature extremes at each corner.

| row | figure | source | limit | tt | ss | ff |
| --- | --- | --- | --- | --- | --- | --- |
| count_typical | conversion.count_10pf | extracted core | 150 to 170 counts, tt | 160 | (147) | (174) |
| function | conversion.flags_probe | extracted core | at least 1 | 1 | 1 | 1 |
| probe | conversion.probe_counts | extracted core | at least 10 counts | 15 | 14 | 16 |
| false_alarm | false_alarm.max_shift_counts | extracted core | at most 3 counts | 1 | 0 | 1 |
| energy | conversion.energy_pj | extracted core | at most 200 pJ, tt | 124.3 | (66.8) | (587) |
| wake | wake.wake_us | extracted core | at most 20 us, ss | | 17.9 | |
| sensitivity (stretch) | conversion.sensitivity_per_pf | extracted core | at least 14.5 counts/pF, tt | 15.53 | (14.12) | (17.10) |
| yield | yield.count_ratio | model fed by extracted block runs | 0.9 to 1.1 at 3 sigma | 0.974 to 1.026 | | |
| resolve | comparator.resolve_ns | extracted | at most 125 ns | 4.60 | 6.24 | 4.29 |
| noise | noise.input_noise_mv | extracted, .noise estimate | at most 0.5 mV rms | 0.213 | 0.189 | 0.242 |
| startup | reference.settle_us | schematic | at most 20 us | 0.384 | 9.07 | 0.053 |
| model_agreement | model.error_counts | model against extracted core | at most 3 counts | 0 | 1 | 1 |
| logic_bench | logic.failures | RTL and model, Icarus | 0 | 0 | | |
| logic_reset | logic.unknown_outputs | RTL, Icarus | 0 | 0 | | |
| setup_slack | flow.setup_slack_ns | routed, slow and fast Liberty | at least 0 ns | 9.718 | | |
| hold_slack | flow.hold_slack_ns | routed, slow and fast Liberty | at least 0 ns | 0.127 | | |
| route | flow.route_violations | routed | 0 | 0 | | |
| repeat (project) | conversion.repeat_counts | extracted core | at most 1 count | 0 | 0 | 0 |
| transfer_drift (project) | transfer.drift_counts | extracted | at most 0.2 counts | 0.148 | 0.070 | 1.41, unmet |
| non_overlap (project) | transfer.gap_ns | extracted load | 3 to 15 ns | 3.88 | 4.29 | 3.56 |
| resolve (core) | comparator.resolve_ns, `core.toml` | extracted | at most 125 ns | met | met | met |
| step (core) | transfer.step_counts, `core.toml` | extracted | 155 to 170 counts, tt | met | | |

The model bench gave 160, 148 and 173 counts from the model against 160, 147 and 174 on transistors. The
yield bench's block rows, all met: offset sigma 3.83 mV (at most 5), vref ratio error sigma 0.351 mV (at
most 3), release step -1.29 to 1.28 mV at 3 sigma (-4 to 4), step sigma 0.230 count (at most 0.3). All
four planted faults were caught (comparator latch by resolve, short delay by non_overlap, reference tap by
yield, tamper compare by logic_bench), and core.toml gave SIGNOFF PASS with its via fault caught by LVS.

The false-alarm figure is at most 1 count at every extreme (tt at 70 C, ff at 0 C and 1.08 V). The CI run
before this one gave 3, at the limit, with the same circuit. Its harness could take a comparator decision
inside one time step and find the pin above vref up to 7 mV too early, which moved a count by up to 4 in
scratch runs (failure notes, "Comparator decisions taken inside one time step"); the decision probe that
prevents it, and the bench's reset and enable buffers taken out, are the only changes to the whole-circuit
runs since. The earlier false-alarm runs were not repeated point by point, so that cause is likely but
not shown for them; the count at ff moved from 173 to 174 as in the scratch runs. transfer_drift misses at ff and stands in `signoff/pending` after three recorded attempts
(doc/failures.rst). The noise figure is an estimate from `.noise`, because ngspice has no periodic noise
analysis, and it comes from the extracted comparator; its schematic value is in the datasheet.

![Conversion at tt](doc/figures/conversion_tt.png)

The plot shows pin minus vref at each comparator decision of the 10 pF and 11 pF conversions of the
conversion bench at tt (schematic, an earlier run before the core was drawn), drawn by
`doc/figures/plot_conversion.py`.

## Use

The project needs these tools, which it finds on the machine and does not install: `signoff` (the
sign-off command), ngspice 45 with XSPICE and d_cosim for Icarus, Icarus Verilog, Magic, Yosys with
`read_slang`, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, GNU make and the IHP SG13G2 PDK
under `$PDK_ROOT`. Python packages (numpy, pytest) are installed by the Makefile; the plot scripts in
`doc/figures/` also need matplotlib.

```
make layout        # the two core cells in build/layout
make sim           # one conversion at typical: prints its count and TAMPER
make test          # what CI runs: the measurement tests, signoff run on signoff/core.toml and signoff/allodet.toml
make pin20         # the whole circuit with a 20 pF pin at each corner
make skew          # the whole circuit at tt with the logic's clock a quarter cycle early and late
make idle          # the phase generator from a bad power-up state and after enable drops, each corner
make wake-mismatch # the wake bench at ss on three fixed mismatch seeds
make crossings     # the transfer bench at the crossings of the supply, temperature and passive ranges
make reltol        # the conversion bench at tt with reltol tightened tenfold, in a copy under build/
make sweep         # the model from 5 to 20 pF at each corner, fed by that corner's block decks
make supply-offsets # the 30 yield samples, then the model over supply on their three-sigma die
make energy        # one 10 pF conversion at tt with its energy split by analog block
```

`make test` ends with the verdicts of `signoff run`. Only SIGNOFF PASS is signed off. While items stand in
`signoff/pending`, the verdict is SIGNOFF OPEN, and the design is not released. `signoff/core.toml` (kind
analog: DRC, LVS, extraction, resolve on the comparator and the effective step on the transfer network)
gave SIGNOFF PASS in the final CI run, and `signoff/allodet.toml` SIGNOFF OPEN.

## Simulation time

The final CI run took 1510 s of wall time on eight cores and 172.4 core-minutes, the processor time of every
process below `make test`, against the aim of 150, so `ci_time` stands in `signoff/pending`. By run folder
(wall time of each, one core each): false_alarm 5114 s in 24 whole-circuit runs, conversion 1757 s, model
709 s, transfer 689 s, yield 491 s, the reference-tap fault's yield rerun 466 s, the short-delay fault's
transfer rerun 368 s, wake 355 s, and under 160 s for each of the rest. The whole-circuit runs are three
quarters of the total. A second clean-clone run of the commit after it (README, datasheet and pending text
only) gave the same figures in 1424 s and 162.8 core-minutes, so the machine's speed moves the sum by about
6%. The CI run before these took 178.8 core-minutes, and the landed run of that commit 1395 s of wall time
on a machine of the same kind.

Where a whole-circuit run's time goes was measured on the single-conversion deck at tt in scratch copies
(2026-12-23, `rusage all`, side by side): 92% is loading the devices, about 1 ms for each of some 184,000
solver iterations, and the matrix solve is 1%. Each MOS transistor costs about the same at every iteration (a
second copy of the phase generator, 98 transistors with unloaded outputs, added 0.44 ms an iteration, and
the bench's reset and enable buffers, which switch once, cost as much a device), so the time follows the
device count: 98 transistors in the phase generator, 38 in the comparator (four
of them layout dummies), 23 in the reference, 9 in the transfer network and 28 in kit buffers. The bench's
reset and enable buffers, which drive only the logic's input bridge, were taken out (5% of a run). A
phase generator with six-device latches would have saved 8% more, but such latches lost writes under
mismatch before (doc/failures.rst), so it was not used. The solver's settings were tried too: a 25 ns step
cap saved 7% of the iterations but stops 20 pF runs at ss in the pad's ESD diode, gear took a quarter
longer, `reltol=3e-4` and `xmu=0.3` each moved the count by 4 or 5 through a decision taken inside one
step, and `chgtol=1e-13` left the reference unstarted. The decision probe that keeps the
comparator's decisions near the trip resolved costs 9% more iterations (doc/failures.rst), against 54% for
a tenfold tighter charge tolerance that does the same. Without the false-alarm bench's 24 runs, which the
row's twelve extremes and the co-simulation's single start per process fix, the rest would be about 87
core-minutes.

The whole-circuit decks run trapezoidal with `reltol=2e-4`, a damped rule (`xmu=0.45`), `xtrtol=7` and the
decision probe, and each run stops 0.4 us after its last conversion ends. Side by side with `reltol=1e-4` at
tt, ss and ff (single-conversion runs in scratch copies, before the probe), `reltol=2e-4` kept every count
and moved the interpolated crossing by under 0.01 count and took 12% less time. The transfer bench runs the
damped trapezoidal rule in place of gear, which gave its step, drift and gaps within 0.01 count and 0.03 ns
in two thirds of the time. `make reltol` was not run on the final settings.

## Documents

| document | contents |
| --- | --- |
| `doc/datasheet.rst` | operation, ports, timing, the model, the logic, energy, layout and records |
| `doc/design_review.rst` | faults found in the plan, their fixes and the tests that cover them |
| `doc/failures.rst` | design failures met, with cause and fix |
| `signoff/pending` | rows and parts of the specification that are not met or not built yet |
| `layout/` | Magic scripts of the two drawn cells |
