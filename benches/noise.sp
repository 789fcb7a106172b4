allodet comparator input noise

* This is an estimate from .noise, because ngspice has no periodic noise analysis. The first
* stage is held at its integration bias by noiseless loads, and its noise is integrated up to
* 1/(2 t) for an integration time t taken from a transient at the same corner.

vsupply vdd 0 {vdd}
vinp inp 0 dc {vdd/2} ac 1
vinn inn 0 dc {vdd/2}
vclear clear 0 {vdd}

* clock high at the operating point, one reset and one integration in the transient
vclock clock 0 pulse({vdd} 0 20n 1n 1n 80n 1u)
rclock clock clock_in 1k
xclock_b clk_b clock_in vdd 0 sg13g2_inv_1
xclock clk clk_b vdd 0 sg13g2_inv_1

xdut vdd 0 clk clk_b inp inn clear trip allodet_comparator
xload sync_in trip vdd 0 sg13g2_buf_1

* loads for the bias point, open in the transient
rload_p vdd xdut.stage_p 1e12 noisy=0
rload_n vdd xdut.stage_n 1e12 noisy=0

.control
set num_threads=1
save vdd clk xdut.stage_p xdut.stage_n xdut.tail
tran 0.02n 200n
let half = v(clk)[0]/2
let tint = -1
meas tran tint trig v(clk) val=$&half rise=1 targ v(xdut.stage_p) val=$&half fall=1 td=50n
if tint <= 0
  echo "input_noise_mv = 1e3"
  quit
end
let bandwidth = 1/(2*tint)
set bandwidth = $&bandwidth
set tint = $&tint

* loads set so the stage outputs sit three quarters up, where the pair integrates
set load = 100k
repeat 3
  alter rload_p = $load
  alter rload_n = $load
  op
  let current = (v(vdd) - v(xdut.stage_p))/$load
  let load = v(vdd)/4/current
  set load = $&load
end
alter rload_p = $load
alter rload_n = $load
op
print v(xdut.stage_p) v(xdut.stage_n) v(xdut.tail)
echo "load $load tint $tint bandwidth $bandwidth"

delete all
noise v(xdut.stage_p, xdut.stage_n) vinp dec 50 1k $bandwidth
let noise_mv = inoise_total*1e3
print inoise_total onoise_total
echo "input_noise_mv = $&noise_mv"
.endc
.end
