allodet comparator decision time

.include pin.sp
.include ../blocks/allodet_reference.sp

* supplies
vsupply vdd 0 {vdd}
venable enable 0 {vdd}
vwake wake 0 0

* reference on inn, settled from the operating point
xreference vdd 0 enable wake vref allodet_reference
cw_vref vref 0 10f

* pin on inp, held at vref +1 mv and then -1 mv
* The 20 kohm feed gives the pin a 0.2 us time constant, so it is as good as isolated while
* the comparator decides, and the clock is stopped for 1.6 us while the sign changes.
vsign sign 0 pwl(0 1 1u 1 1.01u -1)
bdrive drive 0 v = v(vref) + 1m*v(sign)
rdrive drive inp 20k
xpin inp vdd 0 allodet_pin cpin=10p
cw_pin inp 0 50f

* clocks through kit cells, four pulses, a gap, then two more
vclock_a clock_a 0 pulse(0 {vdd} 100n 1n 1n 110n 250n 4)
vclock_b clock clock_a pulse(0 {vdd} 2.6u 1n 1n 110n 250n 2)
rclock clock clock_in 1k
xclock_b clk_b clock_in vdd 0 sg13g2_inv_1
xclock clk clk_b vdd 0 sg13g2_inv_1

* clear until the third clock edge
vclear clear_source 0 pwl(0 {vdd} 500n {vdd} 501n 0)
rclear clear_source clear 1k
xclear_buffer clear_buffered clear vdd 0 sg13g2_buf_1

xdut vdd 0 clk clk_b inp vref clear_buffered trip allodet_comparator

* synchroniser input
xload sync_in trip vdd 0 sg13g2_buf_1
cw_trip trip 0 10f

.control
set num_threads=1
save vdd clk clk_b trip inp vref xdut.out_p xdut.out_n xdut.stage_p xdut.stage_n
tran 0.1n 3u
let half = v(vdd)[0]/2

* A wrong or missing decision leaves the sentinel, which prints as 10 us.
let rise_s = -1
let fall_s = -1
meas tran rise_s trig v(clk) val=$&half rise=3 targ v(trip) val=$&half rise=1
meas tran fall_s trig v(clk) val=$&half rise=5 targ v(trip) val=$&half fall=1
let resolve_positive = rise_s*1e9
let resolve_negative = fall_s*1e9
if rise_s <= 0
  let resolve_positive = 1e4
end
if fall_s <= 0
  let resolve_negative = 1e4
end
echo "resolve_ns = $&resolve_positive"
echo "resolve_ns = $&resolve_negative"
.endc
.end
