ota_front dc table, gm, tail per code, output headroom, hd3
.include benches/lib/ptat_ref.spice
.include benches/lib/mic.spice
.include cells/bias_mirror.spice
.include cells/ota_front.spice
.options abstol=1e-16 reltol=1e-4
vdd vdd 0 {vdd}
xref vdd iref ptat_ref
xbias vdd 0 iref vcn vcnc vcp vcpc iin bias_mirror

* mic: 10 mv rms tone at 1 khz on 0.5 v
vsrc src 0 dc 0.5 ac 1 sin(0.5 14.142m 1k)
xmic vinp vinn src mic

* gain code 9, the nominal
vg0 g0 0 {vdd}
vg1 g1 0 0
vg2 g2 0 0
vg3 g3 0 {vdd}
vmota vdd vdda 0
xota vdda 0 vinp vinn g0 g1 g2 g3 vcp out ota_front

* core input stand-in: nfet diode carrying iin + out
vout out cin 0
viin iin cin 0
xcore cin cin 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* mirror output replica for its vdsat: gate at the mirror gate, drain swept
vrep rd 0 0.5
xr1 rd xota.x r1 0 sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xr2 r1 xota.x r2 0 sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xr3 r2 xota.x 0 0 sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58

.control
set num_threads=1
op
let out_v = v(cin)
let out_na = i(vout)*1e9
let iin_na = i(viin)*1e9
let tail9_na = i(vmota)*1e9
let vx_v = v(xota.x)
let tail_v = v(xota.tail)
let tail_vsd_v = v(vdd) - v(xota.tail)
let pair_vsd_out_v = v(xota.tail) - v(cin)
let pair_vsd_x_v = v(xota.tail) - v(xota.x)
let pair_vsg_v = v(xota.tail) - v(vinp)
let vcp_v = v(vcp)
echo "out_v = $&out_v"
echo "out_na = $&out_na"
echo "iin_na = $&iin_na"
echo "tail9_na = $&tail9_na"
echo "vx_v = $&vx_v"
echo "tail_vsd_v = $&tail_vsd_v"
echo "pair_vsd_out_v = $&pair_vsd_out_v"
echo "pair_vsd_x_v = $&pair_vsd_x_v"
echo "pair_vsg_v = $&pair_vsg_v"
echo "vcp_v = $&vcp_v"
set outv = "$&out_v"
* mirror output vdsat: drain where the replica carries 98% of its current at vds = vx
let vgx = v(xota.x)
alter vrep dc = $&vgx
op
let iref_rep = i(vrep)
set irep = "$&iref_rep"
dc vrep 0.1 0.6 0.01
let rr = i(vrep)/$irep
meas dc vdsat_v when rr=0.98 cross=1
let margin_v = $outv - vdsat_v
echo "mirror_vds_margin_v = $&margin_v"
* ac gm at 1 khz, code 9
ac lin 1 1e3 1e3
let gm_ua_v = mag(i(vout))/mag(v(vinp)-v(vinn))*1e6
echo "gm_ua_v = $&gm_ua_v"
* hd3 of out current, 10 whole periods after 5 ms
tran 2u 15m 5m 2u
linearize i(vout)
let w = 2*pi*1e3
let s1 = mean(i(vout)*sin(w*time))
let c1 = mean(i(vout)*cos(w*time))
let s3 = mean(i(vout)*sin(3*w*time))
let c3 = mean(i(vout)*cos(3*w*time))
let a1 = 2*sqrt(s1*s1 + c1*c1)
let a3 = 2*sqrt(s3*s3 + c3*c3)
let out_pk_na = a1*1e9
let hd3_pct = a3/a1*100
echo "out_pk_na = $&out_pk_na"
echo "hd3_pct = $&hd3_pct"
* tail at codes 0 and 15
alter vg0 dc = 0
alter vg3 dc = 0
op
let tail0_na = i(vmota)*1e9
echo "tail0_na = $&tail0_na"
alter vg0 dc = $&v(vdd)
alter vg1 dc = $&v(vdd)
alter vg2 dc = $&v(vdd)
alter vg3 dc = $&v(vdd)
op
let tail15_na = i(vmota)*1e9
let tail15_vsd_v = v(vdd) - v(xota.tail)
echo "tail15_na = $&tail15_na"
echo "tail15_vsd_v = $&tail15_vsd_v"
.endc
.end
