* whole-circuit drive and run control
* the including deck names its analog instance xanalog and its pin node pad, and sets stop_time and conversions

* The trapezoidal rule runs 1.6 times as fast as gear, and xmu=0.45 damps it.
* reltol 1e-4 and abstol 1e-11 (10 pA) let every false-alarm and wake run at ss convert, and abstol costs no time.
* There is no step cap, as a cap above the decks' 5 ns step stopped runs at ss (doc/failures.rst).
.option method=trap reltol=1e-4 xmu=0.45 abstol=1e-11

* At ss, 0 C and reltol 1e-4 the operating point fails on the pad's ESD diodes, whose reverse current is
* under 1e-17 A. One picoampere per volt on every node cures it and adds 0.6 pA to the pin, 0.001 count.
.option rshunt=1e12

* supplies: the analog blocks alone on vdda
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* clocks and controls
* The block's clock leaves through 1.1 kohm, the output resistance of sg13g2_buf_8, the flow's clock root
* buffer (50% delay slope from 1 to 21 fF, the cell's transistors at ss), into an estimated 10 fF route. The
* logic's clock meets only the bridge's ideal input, so it needs none. skew moves the logic's clock against
* the block's, later when positive.
.param skew=0
.param skew_delay={skew < 0 ? skew + 250n : skew}
vclk clk_buffer 0 pulse(0 {vdd} 0 200p 200p 124.8n 250n)
rclk clk_buffer clk 1.1k
cw_clk clk 0 10f
vclk_logic clk_logic 0 pulse(0 {vdd} {skew_delay} 200p 200p 124.8n 250n)
vrst rst_n 0 pwl(0 0 0.5u 0 0.5002u {vdd})
ven enable 0 pwl(0 0 1.1u 0 1.1002u {vdd})

* Decision probe, a copy of the comparator's latch outputs that loads nothing. The step control judges
* a node's error against a charge floor (chgtol, 1e-14 C) above the whole charge of the latch's
* few-femtofarad outputs, so it let one step of 0.9 ns cross a decision, and the comparator then found
* the pin above vref at -7 mV, 4 counts early (doc/failures.rst). The copy charges 1 nF, so its error is
* judged against its own charge and decisions are taken in small steps. It is weighted in from 0.9 vref
* on the pin, where decisions are close: side by side with chgtol=1e-15, which resolves every decision,
* it gave the same counts at tt, ss and ff, with 9% more solver iterations at tt against 54%.
bdecision decision 0 v = (v(xanalog.xchannel.xcomparator.out_p) - v(xanalog.xchannel.xcomparator.out_n))
+ * 0.5 * (1 + tanh((v(pad) - 0.9 * v(xanalog.vref)) / 10m))
cdecision decision 0 1n

* Breakpoints 3 to 7 ns after each falling clock edge hold the step down while the phase generator's delay
* nodes slew. Steps grown to 4.4 ns there gave a non-finite Newton iterate at ss, from which no smaller
* step recovered (doc/failures.rst).
vguard guard 0 pulse(0 1 128.2n 1n 1n 2n 250n)

* Each deck sets stop_time, the end of its .tran, and conversions. The run stops 0.4 us after the rise of
* rst_req that ends the last conversion, so its valid pulse is complete, rather than at the .tran's margin
* of 10 % over the expected count; a run whose conversions never end stops at stop_time. The decks write
* the simulator's own time points, because linearize would fill the time after the stop up to the .tran's end.
* Their stop_time counts 52 cycles before the first conversion: WAKE's 48 and RESET's 4.
.control
save enable rst_req valid tamper count0 count1 count2 count3 count4 count5 count6 count7 count8 pad vdda#branch xanalog.xchannel.phi1 xanalog.xchannel.latch xanalog.xchannel.rst xanalog.vref trip decision

* An aborted analysis ('timestep too small') returns here like a stop, and a resume after it restarts the
* run, which d_cosim cannot follow, so ngspice would sleep until the bench's time limit. Each run therefore
* checks that it reached its stop point or the end of the .tran, and quits with an error otherwise.
let now = 0
let target = 1.2u
stop when time > $&target
run
let now = time[length(time) - 1]
if now <= target
  echo "error: drive: the transient analysis aborted at $&now s, before its stop at $&target s"
  quit 1
end

* rst_req edges of each conversion
let edges = 0
let rising = 1
while edges < 2 * conversions + 1
  if now > stop_time - 1e-9
    break
  end
  delete all
  if rising
    stop when v(rst_req) > 0.6
  else
    stop when v(rst_req) < 0.6
  end
  resume
  let now = time[length(time) - 1]
  let level = rst_req[length(time) - 1]
  if now < stop_time - 1e-9
    if (level - 0.6) * (2 * rising - 1) <= 0
      let edge = edges + 1
      echo "error: drive: the transient analysis aborted at $&now s, before edge $&edge of rst_req"
      quit 1
    end
  end
  let rising = 1 - rising
  let edges = edges + 1
end

* the last valid pulse
if now < stop_time - 1e-9
  delete all
  let target = now + 0.4u
  stop when time > $&target
  resume
  let now = time[length(time) - 1]
  if now <= target
    if now < stop_time - 1e-9
      echo "error: drive: the transient analysis aborted at $&now s, before its stop at $&target s"
      quit 1
    end
  end
end
delete all
.endc
