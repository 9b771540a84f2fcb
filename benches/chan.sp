chan: envelope at idle, 1 kHz at 2.5 mV rms, 250 Hz and 4 kHz at 10 mV rms
.include benches/lib/rig.spice
* each tone starts and stops at a zero crossing of every tone
bsrc src 0 v = 0.5 + 3.5355m*sin(2*pi*1k*time)*(time>=20m)*(time<40m) + 14.142m*sin(2*pi*250*time)*(time>=40m)*(time<60m) + 14.142m*sin(2*pi*4k*time)*(time>=60m)*(time<80m)

.control
set num_threads=1
* the operating point is where a 30 ms power-up transient leaves the channel: Newton iteration
* alone can land on one of the other dc solutions of the core and the bias mirror
optran 0 0 0 20u 30m 0
* the transient's first point is its operating point, in place of a separate op that would run
* the power-up transient once more
save i(vienv) i(vout) v(xch.v1) v(opeb)
tran 5u 80m 0 5u
let op_v1 = v(xch.v1)[0]
let op_v2 = v(opeb)[0]
let op_iout_na = i(vout)[0]*1e9
echo "op_v1 = $&op_v1"
echo "op_v2 = $&op_v2"
echo "op_iout_na = $&op_iout_na"
let ienv = i(vienv)
let iout = i(vout)
set wr_singlescale
set wr_vecnames
linearize ienv iout
wrdata chan.dat ienv iout
.endc
.end
