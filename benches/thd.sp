thd: core output current at a 10 mV rms, 1 kHz tone
.include benches/lib/rig.spice
vsrc src 0 dc 0.5 sin(0.5 14.142m 1k 0 0 0)

.control
set num_threads=1
* the operating point is where a 30 ms power-up transient leaves the channel: Newton iteration
* alone can land on one of the other dc solutions of the core and the bias mirror
optran 0 0 0 20u 30m 0
* the transient's first point is its operating point, in place of a separate op that would run
* the power-up transient once more
save i(vout) v(xch.v1) v(opeb)
tran 2u 30m 0 2u
let op_v1 = v(xch.v1)[0]
let op_v2 = v(opeb)[0]
let op_iout_na = i(vout)[0]*1e9
echo "op_v1 = $&op_v1"
echo "op_v2 = $&op_v2"
echo "op_iout_na = $&op_iout_na"
let iout = i(vout)
set wr_singlescale
set wr_vecnames
linearize iout
wrdata thd.dat iout
.endc
.end
