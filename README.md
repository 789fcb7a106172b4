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
 (bench)      (non-overlap,  rst -->  S1 Cp1 S2 Cp2 S3     |       ^ vref          |
              drivers)  <-- run, rst_req                   |    reference VDD/2    |
                  ^                                       pad      ^ ref_on, wake  |
                  +------------- conversion control (SystemVerilog) <--------------+
                                  enable, baseline, threshold --> count, valid, tamper
 bench pin: pad -- ESD diodes (kit) -- Rs 100 ohm -- Cpin 10 pF
```

| block | file | contents |
| --- | --- | --- |
| transfer network | `blocks/allodet_transfer.sp`, `layout/allodet_transfer.tcl` | S1, Cp1, S2, Cp2, S3, stacked reset switches on the pin and on Cp2; drawn |
| comparator | `blocks/allodet_comparator.sp`, `layout/allodet_comparator.tcl` | double-tail latch, NMOS input pair, NAND output latch cleared by `rst`; drawn |
| reference | `blocks/allodet_reference.sp` | four diode-connected PMOS with bodies at their sources, 5.8 pF filter, switched boost stack |
| phase generator | `blocks/allodet_phases.sp` | requests sampled on both clock edges, local clock stopped while idle, non-overlap, switch drivers |
| wiring | `blocks/allodet_analog.sp` | the four blocks and the estimated wiring between them |
| control | `rtl/allodet_control.sv` | OFF, WAKE (64 cycles), RESET (4 cycles), COUNT; count, valid, tamper |
| model | `model/allodet_frontend.sv`, `model/allodet_count.sv` | real-number model of the analog side, and a top that prints its counts |
| logic benches | `tb/allodet_control_tb.sv`, `tb/allodet_reset_tb.sv` | self-checking bench around the control and the model, reset test |
| flow | `flow/` | the PDK platform's stock OpenROAD flow on the control, to detailed routing |

The transfer network and the comparator are drawn by Magic scripts from the kit's device generators, and
every bench of both configurations simulates their extracted netlists (capacitance only). The reference and
the phase generator are schematics with estimated wire loads.

| cell | size | area | extracted wiring |
| --- | --- | --- | --- |
| allodet_transfer | 41.92 um by 34.92 um | 1463.8 um2 | 42.87 fF |
| allodet_comparator | 7.50 um by 22.25 um | 166.9 um2 | 39.08 fF |

## Results

The figures were made by the final CI run (`.ci/run` in a fresh clone on 2026-12-23, `signoff run` on
`signoff/core.toml` and `signoff/allodet.toml`). Each comes from the whole circuit or a block bench with the
transfer network and the comparator extracted and the reference and the phase generator as schematics
(signoff labels such a mixed run "on the schematic"), the control logic in Icarus through d_cosim, and kit
standard cells between them. None comes from the model, which is not built yet. Figures in parentheses
were printed by the same runs at a corner that the row does not judge. resolve is the slower of the two
signs, and false_alarm, transfer_drift and non_overlap are the worst of the four supply and temperature
extremes at each corner.

| row | figure | limit | tt | ss | ff |
| --- | --- | --- | --- | --- | --- |
| count_typical | conversion.count_10pf | 150 to 170 counts, tt | 160 | (147) | (174) |
| function | conversion.flags_probe | at least 1 | 1 | 1 | 1 |
| probe | conversion.probe_counts | at least 10 counts | 15 | 14 | 17 |
| false_alarm | false_alarm.max_shift_counts | at most 3 counts | 1 | 0 | 1 |
| energy | conversion.energy_pj | at most 200 pJ, tt | 124.0 | (66.7) | (586) |
| wake | wake.wake_us | at most 20 us, ss | | 17.9 | |
| sensitivity (stretch) | conversion.sensitivity_per_pf | at least 14.5 counts/pF, tt | 15.29 | (14.00) | (16.75) |
| resolve | comparator.resolve_ns | at most 125 ns | 4.60 | 6.24 | 4.29 |
| noise | noise.input_noise_mv | at most 0.5 mV rms | 0.213 | 0.189 | 0.242 |
| startup | reference.settle_us | at most 20 us | 0.384 | 9.07 | 0.053 |
| repeat (project) | conversion.repeat_counts | at most 1 count | 0 | 0 | 0 |
| transfer_drift (project) | transfer.drift_counts | at most 0.2 counts | 0.133 | 0.060 | 1.41, unmet |
| non_overlap (project) | transfer.gap_ns | 3 to 15 ns | 3.86 | 4.27 | 3.54 |
| resolve (core) | comparator.resolve_ns, `core.toml` | at most 125 ns | met | 6.26 worst | met |
| step (core) | transfer.step_counts, `core.toml` | 155 to 170 counts, tt | 158.5 | | |

The yield bench runs 30 fixed-seed mismatch samples at tt and holds their block figures to rows of the
project's own, all met:

| row | figure | statistic | limit | value |
| --- | --- | --- | --- | --- |
| offset | yield.offset_mv | sigma | at most 5 mV | 3.86 mV |
| reference_ratio | yield.ratio_error_mv | sigma | at most 3 mV | 0.351 mV |
| release_step | yield.release_step_mv | mean and 3 sigma | -4 to 4 mV | -1.29 to 1.28 mV |
| step_spread | yield.step_counts | sigma | at most 0.3 counts | 0.230 counts |

The wake figure ends at the first transfer of the first valid conversion, the end of its reset. The noise
figure is an estimate from `.noise` of the first stage at its integration point, because ngspice has no
periodic noise analysis, and it comes from the extracted comparator, although the specification names it
on the schematic. The energy at ff is dominated by the reference stack, whose subthreshold current rises
to 7.3 uA at 1.32 V and 70 C. transfer_drift misses at ff, where the off leakage of the transfer switches
makes the step 0.8% larger at 70 C (doc/failures.rst), and it stands in `signoff/pending` with its best
figure. The locked rows yield, model_agreement, logic_bench, logic_reset, setup_slack, hold_slack and route
wait for the model, the logic bench and the flow script, and stand in `signoff/pending`.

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

The final CI run took 1294 s of wall time on eight cores and 151.3 core-minutes, the processor time of
every process below `make test`, against an aim of 150. The conversion runs took 562 s at tt, 537 s at ss
and 650 s at ff, each false-alarm point (two whole-circuit runs) 380 to 455 s, the wake run 362 s and each
transfer-bench point 66 to 71 s; a yield sample takes about 13 s and the comparator, noise and reference
benches about 20 s each. The 24 whole-circuit runs of the false-alarm bench are about two thirds of the
core-minutes. An earlier full CI run of the same design, which shared the machine with three other
whole-circuit runs for its first 16 minutes, took 1552 s and 164.8 core-minutes with the same figures.

Every run sets `xtrtol=7` (`[spice] init`), because the d_cosim bridges would otherwise lower trtol to 1 for
the whole circuit. The conversion bench at tt took 874 s with trtol 1 and 532 s with `xtrtol=7` side by
side on the schematic, with the same counts (160, 160, 175), slope 15.335 against 15.336 counts per pF and
energy 109.41 against 109.25 pJ. A profile of 30 us of the single-conversion deck at tt (`rusage all`)
spent 91% of its time in device evaluation, 4.7 Newton iterations per time point, and about 170 time
points per clock cycle while idle against 195 to 227 while counting, nearly all within 15 ns of a clock
edge. The phase generator therefore stops its local clock while no conversion is pending; the same 30 us
took 61.6 s with the phase generator's clock held off until the end of WAKE, against 80.5 s. A 25 ns
maximum step saved 5%, and the bridges' delays made no difference. The conversion at tt now takes 562 s
in CI against 1071 s for the first circuit, and the next lever is the number of time points at each
clock edge.

The whole circuit with a 20 pF pin converted at every corner (`make pin20`, see the datasheet), with the
final time-step settings. `make reltol` ran the conversion bench at tt with `reltol=1e-5` on the first
circuit (schematic) on 2026-12-23: the counts were the same (160, 160 and 175), the slope 15.338 against
15.336 counts per pF and the energy 109.19 against 109.25 pJ.

## Documents

| document | contents |
| --- | --- |
| `doc/datasheet.rst` | operation, ports, timing, the model, the logic, energy, layout and records |
| `doc/design_review.rst` | faults found in the plan, their fixes and the tests that cover them |
| `doc/failures.rst` | design failures met, with cause and fix |
| `signoff/pending` | rows and parts of the specification that are not met or not built yet |
| `layout/` | Magic scripts of the two drawn cells |
