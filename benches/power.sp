power: supply power at a 2.5 mV rms tone and the highest gain code, reference current included
.include benches/lib/rig.spice
vsrc src 0 dc 0.5 sin(0.5 3.5355m 1k 0 0 0)

.control
set num_threads=1
* gain code 15: tail 160 nA, the channel's worst case
alterparam gain = 15
reset
* the operating point is where a 30 ms power-up transient leaves the channel: Newton iteration
* alone can land on one of the other dc solutions of the core and the bias mirror
optran 0 0 0 20u 30m 0
* the transient's first point is its operating point, in place of a separate op that would run
* the power-up transient once more
save i(vdd) i(viref) i(vout) v(vdd) v(xch.v1) v(opeb)
tran 5u 30m 0 5u
let op_v1 = v(xch.v1)[0]
let op_v2 = v(opeb)[0]
let op_iout_na = i(vout)[0]*1e9
echo "op_v1 = $&op_v1"
echo "op_v2 = $&op_v2"
echo "op_iout_na = $&op_iout_na"
let isupply = -i(vdd) + i(viref)
meas tran isup_avg avg isupply from=20m to=30m
let vsup = v(vdd)
let p_uw = isup_avg*vsup[length(vsup)-1]*1e6
let i_na = isup_avg*1e9
echo "i_supply_na = $&i_na"
echo "p_uw = $&p_uw"
.endc
.end
