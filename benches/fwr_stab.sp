fwr: loop gain of the zero servo by Tian's method at its port pair, idle, core sink and lpf_smooth load
.option abstol=1e-15 reltol=1e-4 gmin=1e-15
vdd VDD 0 {vdd}

* bias lines from the channel's own mirror, fed by a bench PTAT reference
biref VDD IREFB i=10n*(temper+273.15)/300.15
xbias VDD 0 IREFB VCN VCNC VCP VCPC IINB bias_mirror
xiinl IINB IINB 0 0 sky130_fd_pr__nfet_01v8 w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58

* core output: cascoded sink of 3.5 units
xcorec IN VCNC NCO 0 sky130_fd_pr__nfet_01v8 w=17.5 l=5 ad=5.075 as=5.075 pd=35.58 ps=35.58
xcore NCO VCN 0 0 sky130_fd_pr__nfet_01v8 w=17.5 l=20 ad=5.075 as=5.075 pd=35.58 ps=35.58
cw_core IN 0 20f

* the port pair joined by a 0 V probe from the driving side a to the sensing side b
xfwr VDD 0 VCN VCNC VCP VCPC IN FOUT zeroa zerob fwr
vp_zero zeroa zerob dc 0 ac 0
ii_zero 0 zeroa dc 0 ac 0
xlpf VDD 0 VCN VCNC VCP VCPC FOUT LOUT lpf_smooth
xload LOUT env_load
.include lib/env_load.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let op_zeroa = v(zeroa)
echo "op_zeroa = $&op_zeroa"

* voltage then current injection, T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2))
alter vp_zero acmag = 1
ac dec 20 0.01 100meg
alter vp_zero acmag = 0
alter ii_zero acmag = 1
ac dec 20 0.01 100meg
alter ii_zero acmag = 0
let t = -1/(1 - 1/(2*(ac1.i(vp_zero)*v(zeroa) - ac1.v(zeroa)*i(vp_zero)) + ac1.v(zeroa) + i(vp_zero)))
let re_t = real(t)
let im_t = imag(t)
wrdata stab_zero.dat re_t im_t
.endc
.end
