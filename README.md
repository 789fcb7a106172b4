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
                                  enable, baseline, threshold, window --> count, valid, tamper
 bench pin: pad -- ESD diodes (kit) -- Rs 100 ohm -- Cpin 10 pF
```

The IP comes in two variants from the same blocks and RTL. `allodet_analog` is the single channel above,
and every locked row is judged on it. `allodet_pair` adds a second channel on a differential pin pair
(`pin_b`), converted at the same time from one clock and one reference, so that supply, temperature and
process move both counts alike and a probe on one pin is judged on the difference of the two channels'
shifts from their baselines. The control's `pair` input selects the mode when `enable` rises (datasheet,
"Pair variant"). The pair's own rows, `pair_probe` and `pair_flags`, convert once at each corner with pin A
at 11 pF, pin B at 10 pF and 0.5 pF between the pins.

| block | file | contents |
| --- | --- | --- |
| transfer network | `blocks/allodet_transfer.sp`, `layout/allodet_transfer.tcl` | S1, Cp1, S2, Cp2, S3, stacked reset switches on the pin and on Cp2; drawn |
| comparator | `blocks/allodet_comparator.sp`, `layout/allodet_comparator.tcl` | double-tail latch, NMOS input pair, NAND output latch cleared by `rst`; drawn |
| reference | `blocks/allodet_reference.sp`, `layout/allodet_reference.tcl` | four diode-connected PMOS with bodies at their sources, 5.8 pF filter, switched boost stack; drawn |
| phase generator | `blocks/allodet_phases.sp`, `layout/allodet_phases.tcl` | 58 transistors: clock gated by `clock_on`, one latch for each phase gate, non-overlap with one minimum-width long device in each delay, switch drivers; drawn |
| channel | `blocks/allodet_channel.sp` | one sensed pin's phase generator, transfer network and comparator, with the estimated wiring between them |
| single variant | `blocks/allodet_analog.sp` | one channel and the reference |
| pair variant | `blocks/allodet_pair.sp` | two channels on one reference, channel B with its own clock enable |
| control | `rtl/allodet_control.sv` | OFF, WAKE (48 cycles), RESET (4 cycles), COUNT; the phase gates and clock enables; count, valid, tamper, with a lower bound on the count while `window` is high; with `pair` high both channels, count_b and the compare of the two channels' shifts |
| model | `model/allodet_frontend.sv`, `model/allodet_count.sv` | real-number model of the analog side, and a top that prints its counts |
| logic benches | `tb/allodet_control_tb.sv`, `tb/allodet_reset_tb.sv` | self-checking bench around the control and the model, with the pin faults injected by the bench, reset test |
| SoC stand-in | `tb/allodet_soc.sv`, `benches/control_cosim.sp` | the control in Icarus inside the whole-circuit benches through d_cosim; `window`, `pair` and the choice of baselines (enrolled from the first conversion, or 160 stored) are tied by the deck |
| flow | `flow/` | the PDK platform's stock OpenROAD flow on the control, to detailed routing |

All four analog blocks are drawn by Magic scripts from the kit's device generators, and every bench of
both configurations simulates their extracted netlists (capacitance only). Only the wiring between the
blocks (`blocks/allodet_channel.sp` and the two variants, 10 fF a net) and the route to the pad (50 fF) stay
estimated.

| cell | size | area | extracted wiring |
| --- | --- | --- | --- |
| allodet_transfer | 41.92 um by 34.92 um | 1463.8 um2 | 42.87 fF |
| allodet_comparator | 7.50 um by 22.25 um | 166.9 um2 | 39.08 fF |
| allodet_reference | 65.02 um by 63.20 um | 4109.3 um2 | 196.69 fF |
| allodet_phases | 54.06 um by 10.02 um | 541.7 um2 | 132.32 fF |
| analog total | | 6281.7 um2 | |

The sizes are the cells' bounding boxes in the GDS that `make layout` writes, and the area and wiring are
signoff's `area_um2` and `wiring_fF` (`signoff run signoff/core.toml` of the final CI run, 2026-12-25). The reference's size is
set by its filter, whose 62 um square plate lies over its devices.

## Results

The figures were made by the final CI run (`.ci/run` in a fresh clone on two cores on 2026-12-25 at the
commit "Offset deck: rshunt beside abstol, as in the harness", `signoff run` on `signoff/core.toml` and
`signoff/allodet.toml`). Each comes from the whole circuit or a block bench with all four analog blocks
extracted, and the control logic in Icarus through d_cosim, except where the source column says model,
RTL or routed. signoff's notes of that run name only kit cells (the block benches' buffers and inverters)
as simulated from their SPICE netlists, and its table labels the rows of those benches and of the
project's command benches "met on the schematic". Figures in parentheses were printed by the same runs at
a corner that the row does not judge. resolve is the slower of the two signs, false_alarm is the largest
shift of the four extremes from the corner's count at 1.2 V and 27 C, and transfer_drift and the two
non-overlap rows are the worst of the four extremes at each corner.

| row | figure | source | limit | tt | ss | ff |
| --- | --- | --- | --- | --- | --- | --- |
| count_typical | conversion.count_10pf | extracted blocks | 150 to 170 counts, tt | 160 | (147) | (174) |
| function | conversion.flags_probe | extracted blocks | at least 1 | 1 | 1 | 1 |
| probe | conversion.probe_counts | extracted blocks | at least 10 counts | 15 | 14 | 17 |
| false_alarm | false_alarm.max_shift_counts | extracted blocks | at most 3 counts | 1 | 0 | 1 |
| energy | conversion.energy_pj | extracted blocks | at most 200 pJ, tt | 147.6 | (81.6) | (641) |
| wake | wake.wake_us | extracted blocks | at most 20 us, ss | | 13.90 | |
| sensitivity (stretch) | conversion.sensitivity_per_pf | extracted blocks | at least 14.5 counts/pF, tt | 15.34 | (14.03) | (16.85) |
| yield | yield.count_ratio | model fed by extracted block runs | 0.9 to 1.1 at 3 sigma | 0.970 to 1.035 | | |
| resolve | comparator.resolve_ns | extracted | at most 125 ns | 4.60 | 6.24 | 4.29 |
| noise | noise.input_noise_mv | extracted, .noise estimate | at most 0.5 mV rms | 0.213 | 0.189 | 0.242 |
| startup | reference.settle_us | extracted | at most 20 us | 0.388 | 9.15 | 0.051 |
| model_agreement | model.error_counts | model against extracted blocks | at most 3 counts | 0 | 1 | 1 |
| logic_bench | logic.failures | RTL and model, Icarus | 0 | 0 | | |
| logic_reset | logic.unknown_outputs | RTL, Icarus | 0 | 0 | | |
| setup_slack | flow.setup_slack_ns | routed, slow and fast Liberty | at least 0 ns | 9.704 | | |
| hold_slack | flow.hold_slack_ns | routed, slow and fast Liberty | at least 0 ns | 0.096 | | |
| route | flow.route_violations | routed | 0 | 0 | | |
| repeat (project) | conversion.repeat_counts | extracted blocks | at most 1 count | 0 | 0 | 0 |
| open_pin (project) | open_pin.tamper | extracted blocks | at least 1, tt | 1 | | |
| pair_probe (project) | pair_probe.difference_counts | extracted blocks, pair | 10 to 25 counts | 14 | 13 | 16 |
| pair_flags (project) | pair_probe.tamper | extracted blocks, pair | at least 1 | 1 | 1 | 1 |
| transfer_drift (project) | transfer.drift_counts | extracted | at most 0.2 counts | 0.165 | 0.043 | 1.43, unmet |
| non_overlap (project) | transfer.gap_ns | extracted | 3 to 15 ns | 4.84 | 5.77 | 4.20 |
| non_overlap_widest (project) | transfer.gap_widest_ns | extracted | at most 15 ns | 8.57 | 11.02 | 6.88 |
| resolve (core) | comparator.resolve_ns, `core.toml` | extracted | at most 125 ns | 4.63 | 6.26 | 4.33 |
| step (core) | transfer.step_counts, `core.toml` | extracted | 155 to 170 counts, tt | 158.9 | | |
| startup (core) | reference.settle_us, `core.toml` | extracted reference | at most 20 us | 0.381 | 9.08 | 0.045 |
| non_overlap (core) | transfer.gap_ns, `core.toml` | extracted phase generator | 3 to 15 ns | 6.02 | 7.30 | 4.91 |
| non_overlap_widest (core) | transfer.gap_widest_ns, `core.toml` | extracted phase generator | at most 15 ns | 6.38 | 9.72 | 5.46 |

The core rows of startup and the non-overlap gaps run at each corner's own supply and temperature, and the
core configuration runs the solver's default method, so its startup figures differ a little from the gear
runs of `signoff/allodet.toml`. The false-alarm bench converted at 1.2 V and 27 C and at the four extremes
at each corner: 160, 160, 160, 160 and 159 counts at tt (1.08 V at 0 and 70 C, then 1.32 V at 0 and 70 C),
147 at all five at ss, and 175, 175, 174, 175 and 174 at ff. The model bench gave 160, 148 and 173 counts
from the model against 160, 147 and 174 on transistors. The yield bench's block rows, all met: offset
sigma 3.98 mV (at most 5), vref ratio error sigma 0.527 mV (at most 3), release step -1.52 to 1.38 mV at
3 sigma (-4 to 4), step sigma 0.230 count (at most 0.3). The pair's rows convert with pin A at 11 pF and
pin B at 10 pF: 174 and 160 counts at tt, 161 and 148 at ss, 190 and 174 at ff, each with TAMPER high,
and the pair conversion took 286.7 pJ at tt. All seven planted faults of `signoff/allodet.toml` were caught (comparator latch by resolve, short delay in the phase generator's layout script by non_overlap, reference tap in the reference's layout script by yield, tamper compare, the off-by-one on window mode's lower compare and the slip in the pair compare by logic_bench, and channel B's misnamed vref by pair_probe), and `signoff/core.toml` gave SIGNOFF PASS with zero DRC errors, an LVS match of all four cells, its via fault caught by LVS, its short-delay fault by non_overlap and its long-delay fault by non_overlap_widest. `signoff/allodet.toml` gave SIGNOFF OPEN with transfer_drift alone open. transfer_drift misses at ff and stands in
`signoff/pending` after three recorded attempts (doc/failures.rst). The noise figure is an estimate from
`.noise`, because ngspice has no periodic noise analysis, and it comes from the extracted comparator.

The control has a window mode (`window` high), in which TAMPER also rises at a count at or below
`baseline - threshold`, so a pin that loses capacitance is flagged (datasheet, Operation). The open_pin
row converts once at tt with the pin cut behind the pad, a stored baseline of 160, threshold 5 and
`window` high, and in the final CI run it counted 11 with TAMPER high. The logic bench's cases of both
modes are in its row, and the flow of that run places the control with the `window` input. WAKE is 48
cycles, set from the drawn reference's settling at ss, 0 C, 1.08 V (startup 9.12 us above), so the first
valid conversion comes 13.90 us after `enable` there, against 17.9 us with 64 cycles. `make
wake-mismatch` on 2026-12-24 (outside CI, commit "Harness abstol of 10 pA") gave 13.90 us on each of its
three seeds, with the first count equal to the next: 147, 147 and 144, and 147 without mismatch.

![Conversion at tt](doc/figures/conversion_tt.png)

The plot shows pin minus vref at each comparator decision of the 10 pF and 11 pF conversions of the
conversion bench at tt on the four extracted blocks (`signoff sim signoff/allodet.toml conversion --corner
tt`, 2026-12-24: 160 and 175 counts, 148.1 pJ), drawn by `doc/figures/plot_conversion.py`.

## Use

The project needs these tools, which it finds on the machine and does not install: `signoff` (the
sign-off command), ngspice 45 with XSPICE and d_cosim for Icarus, Icarus Verilog, Magic, Yosys with
`read_slang`, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, GNU make and the IHP SG13G2 PDK
under `$PDK_ROOT`. Python packages (numpy, pytest) are installed by the Makefile; the plot scripts in
`doc/figures/` also need matplotlib.

```
make layout        # the four analog cells in build/layout
make sim           # one conversion at typical: prints its count and TAMPER
make test          # what CI runs: the measurement tests, signoff run on signoff/core.toml and signoff/allodet.toml
make pins          # the whole circuit with 5, 15 and 20 pF pins at each corner
make skew          # the whole circuit at tt with the logic's clock a quarter cycle early and late
make idle          # the phase generator from a bad power-up state and after enable drops, each corner
make wake-mismatch # the wake bench at ss on three fixed mismatch seeds
make crossings     # the transfer bench at the crossings of the supply, temperature and passive ranges
make reltol        # the conversion bench at tt with reltol tightened tenfold, in a copy under build/
make abort         # the single bench at tt with an analysis forced to abort, in a copy under build/; it must end on the deck's error
make sweep         # the model from 5 to 20 pF at each corner, fed by that corner's block decks
make supply-offsets # the 30 yield samples, then the model over supply on their three-sigma die
make energy        # one 10 pF conversion at tt with its energy split by analog block
```

`make test` ends with the verdicts of `signoff run`. Only SIGNOFF PASS is signed off. While items stand in
`signoff/pending`, the verdict is SIGNOFF OPEN, and the design is not released. `signoff/core.toml` (kind
analog: DRC, LVS, extraction, resolve on the comparator, the effective step on the transfer network, startup
on the reference and the non-overlap gap on the phase generator)
gave SIGNOFF PASS in the final CI run, and `signoff/allodet.toml` SIGNOFF OPEN.

## Simulation time

CI is judged on two cores against the machine's speed. The final CI run (`taskset -c 0,1 bash .ci/run` in
a fresh clone with an empty HOME and `CI=true`, 2026-12-25, 06:26 to 07:38, the commit named under
Results) took 4310 s of wall time and 141.2 core-minutes, the processor time of every process below `make
test`. Its spec stage of `signoff/allodet.toml` took 3184 s and its seven faults 929 s, and
`signoff/core.toml` took 95 s for its rows and 95 s for its three faults. The machine ran nothing else
during it but `../shared/tools/machine-speed` on core 7, which printed 53.4 s two minutes after the run
started and 60.3 s at its middle, and 55.3 s six minutes after it ended (the third figure was taken
late, on the idle machine). Against their median of 55.3 s CI took 78 seconds for each second of
machine-speed (72 to 81 against the three), over the aim of 60, so `ci_time` stays in `signoff/pending`.
The pair adds `pair_probe` at three corners and its vref fault at three more, six pair conversions of
about twice a single one each (340 s against 175 s at tt on one core, `signoff sim` on 2026-12-25), and
the core configuration a long-delay fault of three transfer runs, while the redrawn reference took 9% off
the single-conversion deck (`make sim` side by side, below). The single-conversion deck at tt (`make sim`)
took 138.6 s on one core just after the run (2026-12-25, 07:45), 2.5 times the median machine-speed.

A CI run of the same day before it, on the commit "Design review K7: the deck's abort check", ended with
row `model_agreement` unmeasured at ss (failure notes, "Offset deck operating point at ss with the
harness's tolerance") and was stopped in its faults stage. The CI run of 2026-12-24 on the single SoC
stand-in, before the pair, took 3703 s and 112.2 core-minutes, 56 to 62 seconds a second of the
machine-speed figures taken during and after it.

The CI run before it, on the commit "post: one reading of a deck's first conversion for the single and
open-pin benches" (20:30 to 21:33, the same machine), took 3764 s and 113.9 core-minutes, with 51.3 s of
machine-speed during it and 43.7 s after it (73 and 86 seconds a second), and gave the same verdicts and
the same figures, every value in the `values.csv` of both configurations being equal. The run before that, on the commit
"Datasheet and design review: window table from the four drawn blocks, first reset at 12.5 us, G3 and G5
built", took 4729 s and 145.2 core-minutes on a slower machine, where machine-speed printed 75.2 s during
it and 72.9 s after it (63 and 65 seconds a second) and `make sim` took 222 s on one core. It gave the
same verdicts, and every figure of the table above, first written from that run, is the same in the final
one. `make sim` has taken about 3 times the machine-speed figure in each pairing recorded here (2.8 to 3.1). The run
before window mode and the shorter WAKE took 4872 s.

Before the reference and the phase generator were drawn, the same deck took 131 s on an earlier machine,
and the extracted reference takes most of the rise to 222 s. Magic extracts each finger as its own
device, so the reference then had 75 MOS devices in every whole-circuit run in place of the schematic's
24, 8 of them the fingers of its two shorted dummies. On the slower machine the single-conversion deck with the
reference as a schematic and the other three blocks extracted took 163 s against 222 to 228 s drawn
(2026-12-24, scratch configuration, one core), while with the phase generator as a schematic it took 239
s, so the drawn phase generator (58 devices) costs nothing that shows. The reference now has 63 extracted MOS
devices (`signoff extract`, 2026-12-25): three fingers for each main-stack device, one for each dummy,
one for the boost stack's bottom switch and three for its top switch. Fewer, wider fingers would leave
the range of the kit's MOS model, which is valid up to 10 um a finger. With one 28 um finger for each
main-stack device and four 20 um fingers for each boost device (39 devices) the model gave 1.3 nA and
30 nA through the two stacks at ss, 0 C, against 21 nA and 83 nA with 7 um and 10 um fingers, and
the startup row missed at ss (failure notes, "Reference fingers wider than the model's range"). The
reference as now drawn was run on 2026-12-25 (extracted blocks, one bench at one corner): startup 0.381,
9.08 and 0.045 us at tt, ss and ff (`signoff sim signoff/core.toml reference`), wake 13.90 us at ss and at tt
(`signoff sim signoff/allodet.toml wake`, 147 and 147 counts at ss, 160 and 160 at tt), and the yield bench at tt on 30
samples as in the datasheet's section on mismatch.

`make sim` on one core each, side by side on the same machine at the same time (2026-12-25, 04:34, cores 6
and 7, with other work on three more cores): 167.5 s with the 75-device reference (commit "Results of the
final two-core CI run on the single SoC stand-in") and 152.9 s with the 63-device one (commit "Pending:
the reference's 63 extracted devices against the plan's 40"), both counting 160 with the same narrowest
phi1 and latch pulses of 118.47 and 119.18 ns. The single deck saves 9%.

A whole-circuit run's time follows the number of devices that every step evaluates (measured on
2026-12-23: 92% of a run is loading the devices, each MOS transistor about the same). The phase generator
now has 58 transistors in place of 98, and the harness simulates no kit buffer in place of 28 transistors
of them, so the whole circuit has about 130 transistors in place of about 196. The control's outputs and the
block's clock reach the blocks through the output resistance of the kit cells that would drive them
(6.4 kohm of sg13g2_buf_1 and 1.1 kohm of sg13g2_buf_8, datasheet, Figures), since no row depends on
their edges, so no kit cell is simulated there. The false-alarm row converts five times a corner, 15 runs in
place of 24, side by side on the cores that the bench may use.

The whole-circuit decks run trapezoidal with `reltol=1e-4`, `abstol=1e-11`, a damped rule (`xmu=0.45`),
`xtrtol=7` and the decision probe, and each run stops 0.4 us after its last conversion ends. With `reltol=2e-4`, which took
about 13% less time, the final phase generator's runs stopped now and then with 'timestep too small'
(failure notes, "Runs stopped at reltol 2e-4 with the final phase generator"). The transfer bench runs the
damped trapezoidal rule in place of gear at `reltol=2e-4`, which gave its step, drift and gaps within 0.01
count and 0.03 ns of gear in two thirds of the time. `make reltol`, the conversion bench at tt with `reltol=1e-5` on the four extracted blocks (2026-12-24,
21 minutes on one core, before the harness took `abstol=1e-11`), gave 160, 160 and 175 counts, an interpolated 10 pF crossing of 159.13, 15.344
counts per pF and 147.7 pJ, against 160, 160 and 175, 159.12, 15.342 and 148.1 pJ at `reltol=1e-4` in the
same day's `signoff sim signoff/allodet.toml conversion --corner tt`.

## Documents

| document | contents |
| --- | --- |
| `doc/datasheet.rst` | operation, ports, timing, the model, the logic, energy, layout and records |
| `doc/design_review.rst` | faults found in the plan, their fixes and the tests that cover them |
| `doc/failures.rst` | design failures met, with cause and fix |
| `signoff/pending` | rows and parts of the specification that are not met or not built yet |
| `layout/` | Magic scripts of the four drawn cells |
