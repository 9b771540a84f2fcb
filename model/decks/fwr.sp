fwr block: rectified output at seven tone amplitudes, envelope noise
.include benches/lib/ptat_ref.spice
.include benches/lib/env_load.spice
* gear: trapezoidal ringing on the pA output ammeter is larger than the idle current
.option method=gear

vdd vdd 0 {vdd}
xref vdd iref ptat_ref
xbias vdd 0 iref vcn vcnc vcp vcpc iin bias_mirror
xiinl iin iin 0 0 sky130_fd_pr__nfet_01v8 w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58

* the core's output: its cascoded 3.5-unit sink and a 1 khz tone stepped every 12 ms
vsen in ins 0
xcorec ins vcnc nco 0 sky130_fd_pr__nfet_01v8 w=17.5 l=5 ad=5.075 as=5.075 pd=35.58 ps=35.58
xcore nco vcn 0 0 sky130_fd_pr__nfet_01v8 w=17.5 l=20 ad=5.075 as=5.075 pd=35.58 ps=35.58
btone ins 0 i = pwl(time, @STEPS@) * sin(2*pi*1k*time)
inz 0 in dc 0 ac 1

xfwr vdd 0 vcn vcnc vcp vcpc in fout zero zero fwr
vfam fout lin 0
xlpf vdd 0 vcn vcnc vcp vcpc lin lout lpf_smooth
vlam lout env 0
xload env env_load
hsense sense 0 vlam 1e6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 0 0 0 20u 20m 0
noise v(sense) inz dec 20 10 10k 1
setplot previous
let density = onoise_spectrum / 1e6
wrdata fwr_noise.dat density
setplot const
tran 5u @STOP@ 0 5u
* the transient's first point is its operating point
let op_fwr = i(vfam)[0]
let op_env = i(vlam)[0]
echo "op_fwr = $&op_fwr"
echo "op_env = $&op_env"
let ifwr = i(vfam)
let ienv = i(vlam)
let iin = i(vsen)
linearize ifwr ienv iin
wrdata fwr_tran.dat ifwr ienv iin
.endc
.end
