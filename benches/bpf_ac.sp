bpf_ac: band-pass response from vinp to the core output current
.include benches/lib/rig.spice
vsrc src 0 dc 0.5 ac 1

.control
set num_threads=1
* the operating point is where a 30 ms power-up transient leaves the channel: Newton iteration
* alone can land on one of the other dc solutions of the core and the bias mirror
optran 0 0 0 20u 30m 0
* the ac analysis keeps its operating point as plot op1, in place of a separate op that would run
* the power-up transient once more
option keepopinfo
ac dec 100 50 20k
let mag = abs(i(vout)/v(vinp))
set wr_singlescale
set wr_vecnames
wrdata bpf_ac.dat mag
setplot op1
let op_v1 = v(xch.v1)
let op_v2 = v(opeb)
let op_iout_na = i(vout)*1e9
echo "op_v1 = $&op_v1"
echo "op_v2 = $&op_v2"
echo "op_iout_na = $&op_iout_na"
.endc
.end
