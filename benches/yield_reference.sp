Allodet reference: settled with the wake-up boost, then released

vsupply vdd 0 {vdd}
venable enable 0 {vdd}

* wake through a kit buffer, high at the operating point and released at 0.5 us
vwake_source wake_drive 0 pwl(0 {vdd} 500n {vdd} 501n 0)
rwake_source wake_drive wake_in 1k
xwake_buffer wake wake_in vdd 0 sg13g2_buf_1
cwake_wire wake 0 10f

xreference vdd 0 enable wake vref allodet_reference

* comparator input and route
cvref_load vref 0 15f

.control
set num_threads=1
save vref vdd
tran 10n 6u

let boosted = -1
let earlier = -1
let released = -1
meas tran boosted find v(vref) at=0.45u
meas tran earlier find v(vref) at=5u
meas tran released find v(vref) at=6u
if (boosted < 0) | (earlier < 0) | (released < 0)
  echo "error: vref not measured"
  quit 1
end

* the main stack's time constant is about 0.35 us at tt, so 5 us after the release it has settled
let drift_mv = (released - earlier) * 1e3
let ratio_error_mv = (released - v(vdd)[0] / 2) * 1e3
let release_step_mv = (released - boosted) * 1e3
echo "ratio_error_mv = $&ratio_error_mv"
echo "release_step_mv = $&release_step_mv"
echo "reference_drift_mv = $&drift_mv"
.endc
.end
