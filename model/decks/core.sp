bpf_core block: operating point, node capacitances, ac response, noise, two tone levels
.include benches/lib/ptat_ref.spice
.include benches/lib/env_load.spice

vdd vdd 0 {vdd}
xref vdd iref ptat_ref
xbias vdd 0 iref vcn vcnc vcp vcpc iin bias_mirror
viin iin in 0

* the ota's output current from bench sources: unit ac, and a 1 khz tone at 2 nA then 20 nA
isig 0 in dc 0 ac 1
btone 0 in i = (time < 15m ? 2n : 20n) * sin(2*pi*1k*time)
iprobe1 0 v1 dc 0 ac 0
iprobe2 0 v2 dc 0 ac 0
xcore vdd 0 vcn vcnc vcp vcpc in out v1 v2 vth ls1 ls1 ls2 ls2 bpf_core
xope vdd 0 vcn v1 v2 vth ope
@JUNCTIONS@

* next stage: the rectifier and the low-pass
vout rect_in out 0
xfwr vdd 0 vcn vcnc vcp vcpc rect_in rect zero zero fwr
xlpf vdd 0 vcn vcnc vcp vcpc rect env lpf_smooth
xload env env_load
hsense sense 0 vout 1e6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* power-up transient for the operating point: newton alone can find the core's other dc solutions
optran 0 0 0 20u 20m 0
* each analysis runs the power-up transient for its own operating point: the first keeps it
* as plot op1, in place of a separate op that would run it once more

* node capacitances, well above f0
option keepopinfo
alter isig ac = 0
alter iprobe1 ac = 1
ac lin 3 50k 200k
let c_node = imag(1/v(v1))/(2*pi*frequency)
let c1 = mean(c_node)
echo "c1 = $&c1"
setplot op1
let op_iout = i(vout)
echo "op_v1 = $&v(v1)"
echo "op_v2 = $&v(v2)"
echo "op_v1c = $&v(xcore.v1c)"
echo "op_iout = $&op_iout"
let op_iin = i(viin)
echo "op_iin = $&op_iin"
@CURRENTS@
alter iprobe1 ac = 0
alter iprobe2 ac = 1
ac lin 3 50k 200k
let c_node = imag(1/v(v2))/(2*pi*frequency)
let c2 = mean(c_node)
echo "c2 = $&c2"
alter iprobe2 ac = 0
alter isig ac = 1

ac dec 50 100 10k
let gain = abs(i(vout))
wrdata core_ac.dat gain

noise v(sense) isig dec 50 100 10k 1
setplot previous
let density = inoise_spectrum
wrdata core_noise.dat density
setplot const

tran 2u 30m 0 2u
let iout = i(vout)
linearize iout
wrdata core_tran.dat iout
.endc
.end
