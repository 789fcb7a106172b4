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
| transfer network | `blocks/allodet_transfer.sp` | S1, Cp1, S2, Cp2, S3, stacked reset switches on the pin and on Cp2 |
| comparator | `blocks/allodet_comparator.sp` | double-tail latch, NMOS input pair, NAND output latch cleared by `rst` |
| reference | `blocks/allodet_reference.sp` | four diode-connected PMOS with bodies at their sources, 5.8 pF filter, switched boost stack |
| phase generator | `blocks/allodet_phases.sp` | requests sampled on both clock edges, non-overlap, switch drivers |
| wiring | `blocks/allodet_analog.sp` | the four blocks and the estimated wiring between them |
| control | `rtl/allodet_control.sv` | OFF, WAKE (64 cycles), RESET (4 cycles), COUNT; count, valid, tamper |

## Results

Every figure comes from the schematic: the four analog blocks as transistors with estimated wire loads,
the control logic in Icarus through d_cosim, and the kit's standard-cell buffers between them. None comes
from an extracted layout or from the model, because neither is built yet. They were made by the final CI run of
`signoff run signoff/allodet.toml` on 2026-12-23 (verdict SIGNOFF OPEN, every built row met), and the same
values came from `signoff sim` runs of each bench at each corner. Figures in parentheses were printed by
the same runs at a corner that the row does not judge. resolve is the slower of the two signs.

| row | figure | limit | tt | ss | ff |
| --- | --- | --- | --- | --- | --- |
| count_typical | conversion.count_10pf | 150 to 170 counts, tt | 160 | (147) | (175) |
| function | conversion.flags_probe | at least 1 | 1 | 1 | 1 |
| probe | conversion.probe_counts | at least 10 counts | 15 | 14 | 16 |
| false_alarm | false_alarm.max_shift_counts | at most 3 counts | 0 | 0 | 0 |
| energy | conversion.energy_pj | at most 200 pJ, tt | 109.2 | (56.7) | (559) |
| wake | wake.wake_us | at most 20 us, ss | | 16.65 | |
| sensitivity (stretch) | conversion.sensitivity_per_pf | at least 14.5 counts/pF, tt | 15.34 | (14.02) | (16.85) |
| resolve | comparator.resolve_ns | at most 125 ns | 4.05 | 5.46 | 3.83 |
| noise | noise.input_noise_mv | at most 0.5 mV rms | 0.228 | 0.207 | 0.259 |
| startup | reference.settle_us | at most 20 us | 0.384 | 9.07 | 0.053 |
| repeat (project) | conversion.repeat_counts | at most 1 count | 0 | 0 | 0 |

false_alarm is the worst of the four supply and temperature extremes at each corner. The noise figure is an
estimate from `.noise` of the first stage at its integration point, because ngspice has no periodic noise
analysis. The energy at ff is dominated by the reference stack, whose subthreshold current rises to 7.3 uA
at 1.32 V and 70 C. The rows yield, model_agreement, logic_bench, logic_reset, setup_slack, hold_slack and
route wait for the model, the logic bench and the flow script, and stand in `signoff/pending`.

![Conversion at tt](doc/figures/conversion_tt.png)

The plot shows pin minus vref at each comparator decision of the 10 pF and 11 pF conversions of the
conversion bench at tt (schematic), drawn by `doc/figures/plot_conversion.py`.

## Use

The project needs these tools, which it finds on the machine and does not install: `signoff` (the
sign-off command), ngspice 45 with XSPICE and d_cosim for Icarus, Icarus Verilog, Yosys, GNU make and the
IHP SG13G2 PDK under `$PDK_ROOT`. Python packages (numpy, pytest) are installed by the Makefile.

```
make sim     # one conversion at typical: prints its count and TAMPER
make test    # what CI runs: the measurement tests and signoff run signoff/allodet.toml
```

`make test` ends with the verdict of `signoff run`. Only SIGNOFF PASS is signed off. While items stand in
`signoff/pending`, the verdict is SIGNOFF OPEN, and the design is not released.

`make reltol` runs the conversion bench at tt once more with reltol tightened tenfold, in a copy of the
project under `build/`.

## Simulation time

One whole-circuit run at ss (wake and three conversions, about 148 us of simulated time) took 988 s of
wall time in a CI run of 2026-12-23, with eight runs side by side on eight cores. In the same run the conversion
runs at tt and ff took 1071 s and 1135 s, each false-alarm point (two runs of a wake and one conversion)
722 to 887 s, and the wake run 665 s. The comparator, noise and reference benches take under 30 s each.

The whole CI run (`.ci/run` in a fresh clone with an empty HOME) took 1891 s, 32 minutes, on eight cores,
against an aim of 30 (1963 s and 2064 s in two earlier full runs, the first of these the run whose bench
times are given above). The longest bench is the conversion at ff, at 1135 s.
The run is bound by the 19 whole-circuit runs, about 225 core-minutes in all, and the plan to bring it
under 30 minutes is to cut the time per step: the phase generator holds 94 of the whole circuit's 194
transistors, and its six static latches can be made smaller, because every device is evaluated at every
time point.

The decks use the trapezoidal method with `reltol=1e-4`, because at `reltol=1e-3` the solver's node
tolerance of about 1 mV is the size of the comparator's input near the trip.
`make reltol` ran the conversion bench at tt once with `reltol=1e-5` on 2026-12-23: the counts were the
same (160, 160 and 175), the interpolated slope 15.338 against 15.336 counts per pF and the energy
109.19 against 109.25 pJ. It took 2076 s. `make sim` took 389 s and printed a count of 160 with TAMPER low.

## Documents

| document | contents |
| --- | --- |
| `doc/datasheet.rst` | ports, operation and figures |
| `doc/design_review.rst` | faults found in the plan, their fixes and the tests that cover them |
| `doc/failures.rst` | design failures met, with cause and fix |
| `signoff/pending` | rows and parts of the specification that are not met or not built yet |
