Allodet comparator offset: binary search of the pin level against the settled reference

.include pin.sp

* The current tolerance is the harness's 10 pA: one mismatch sample stalled in the pad's ESD diode at
* the default. With it the operating point at ss and 0 C fails on that diode, whose reverse current is far
* below a picoampere, and the harness's one picoampere per volt on every node cures it.
.option abstol=1e-11 rshunt=1e12

vsupply vdd 0 {vdd}
venable enable 0 {vdd}
vwake wake 0 0

* reference on inn, settled from the operating point
xreference vdd 0 enable wake vref allodet_reference
cw_vref vref 0 10f

* pin on inp, held at vref plus the trial offset
.param offset=0
bdrive drive 0 v = v(vref) + offset
rdrive drive inp 20k
xpin inp vdd 0 allodet_pin cpin=10p
cw_pin inp 0 50f

* clock through kit cells, one decision while cleared and one that sets trip
vclock clock 0 pulse(0 {vdd} 60n 1n 1n 110n 250n 2)
rclock clock clock_in 1k
xclock_b clk_b clock_in vdd 0 sg13g2_inv_1
xclock clk clk_b vdd 0 sg13g2_inv_1
vclear clear_source 0 pwl(0 {vdd} 200n {vdd} 201n 0)
rclear clear_source clear 1k
xclear_buffer clear_buffered clear vdd 0 sg13g2_buf_1

xdut vdd 0 clk clk_b inp vref clear_buffered trip allodet_comparator
xload sync_in trip vdd 0 sg13g2_buf_1
cw_trip trip 0 10f

.control
set num_threads=1
save trip vdd

* Each trial starts again from the operating point, and the run keeps its mismatch across reset. The
* decision while cleared gives the one that counts the kickback of an earlier decision, as in a conversion.
let low = -100m
let high = 100m
repeat 12
  let middle = (low + high) / 2
  alterparam offset = $&middle
  reset
  tran 2n 0.42u
  let decided = -1
  meas tran decided find v(trip) at=0.41u
  if decided < 0
    echo "error: no decision at offset $&middle"
    quit 1
  end
  if decided > v(vdd)[0] / 2
    let high = middle
  else
    let low = middle
  end
end

let offset_mv = (low + high) / 2 * 1e3
let width_mv = (high - low) * 1e3
echo "offset_mv = $&offset_mv"
echo "offset_resolution_mv = $&width_mv"
.endc
.end
