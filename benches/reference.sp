* allodet_reference start-up from a discharged filter, with the wake-up boost

vsupply vdd 0 {vdd}
vsupply_reference vdd vdd_reference 0

* enable and wake through kit buffers
venable_source enable_drive 0 pulse(0 {vdd} 1u 1n 1n 100u 200u)
vwake_source wake_drive 0 pulse(0 {vdd} 1u 1n 1n 12u 200u)
renable_source enable_drive enable_in 1k
rwake_source wake_drive wake_in 1k
xenable_buffer enable enable_in vdd 0 sg13g2_buf_1
xwake_buffer wake wake_in vdd 0 sg13g2_buf_1
cenable_wire enable 0 10f
cwake_wire wake 0 10f

xreference vdd_reference 0 enable wake vref allodet_reference

* comparator input and route
cvref_load vref 0 15f

.control
save v(vref) v(vdd) i(vsupply_reference)
tran 20n 60u 0 20n

* The last sample outside the band is taken, so a late wander after the boost is released counts.
let enable_time = 1u
let last = length(time) - 1
let vref_final = v(vref)[last]
let error = abs(v(vref) - vref_final)
let outside = error gt 1m
let settle_us = (vecmax(time * outside) - enable_time) * 1e6
let vref_ratio = vref_final / v(vdd)[last]
let supply_ua = i(vsupply_reference)[last] * 1e6

meas tran vref_released find v(vref) at=12.9u
if vref_released = 0
  echo "error: vref at the boost release not measured"
  quit 1
end
let release_error_mv = (vref_released - vref_final) * 1e3

echo "settle_us = $&settle_us"
echo "vref_ratio = $&vref_ratio"
echo "supply_ua = $&supply_ua"
echo "release_error_mv = $&release_error_mv"
.endc

.end
