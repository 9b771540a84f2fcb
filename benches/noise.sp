noise: input-referred noise from the microphone source to the core output current
.include benches/lib/rig.spice
vsrc src 0 dc 0.5 ac 1
* reads the core output ammeter, so the rectifier's own noise stays out
hsense sense 0 vout 1e6

.control
set num_threads=1
* the operating point is where a 30 ms power-up transient leaves the channel: Newton iteration
* alone can land on one of the other dc solutions of the core and the bias mirror
optran 0 0 0 20u 30m 0
* each noise analysis keeps its operating point as a plot, op1 for the first, in place of a
* separate op that would run the power-up transient once more
option keepopinfo
noise v(sense) vsrc dec 200 500 2000 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
print onoise_spectrum[0]
setplot noise2
print inoise_total onoise_total
* each device's output noise over the band itself, for the share of each block
noise v(sense) vsrc dec 100 700 1400 1
setplot noise4
print all > noise_parts.txt
setplot op1
let op_v1 = v(xch.v1)
let op_v2 = v(opeb)
let op_iout_na = i(vout)*1e9
echo "op_v1 = $&op_v1"
echo "op_v2 = $&op_v2"
echo "op_iout_na = $&op_iout_na"
.endc
.end
