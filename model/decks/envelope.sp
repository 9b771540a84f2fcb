channel envelope at 0.1, 1 and 10 mv rms, 1 khz, for the model's main figure
.include benches/lib/rig.spice
* tone levels step at whole periods: 0.1 mv to 20 ms, 1 mv to 35 ms, 10 mv to 50 ms
bsrc src 0 v = 0.5 + sqrt(2) * (time < 20m ? 0.1m : (time < 35m ? 1m : 10m)) * sin(2*pi*1k*time)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the operating point is where a 30 ms power-up transient leaves the channel, as in the channel
* benches; the transient's first point is that operating point
optran 0 0 0 20u 30m 0
save i(vienv) v(xch.v1) v(opeb)
tran 5u 50m 0 5u
let op_v1 = v(xch.v1)[0]
let op_v2 = v(opeb)[0]
echo "op_v1 = $&op_v1"
echo "op_v2 = $&op_v2"
let ienv = i(vienv)
linearize ienv
wrdata envelope.dat ienv
.endc
.end
