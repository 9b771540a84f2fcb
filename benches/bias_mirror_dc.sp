bias_mirror dc table, unit-device currents, iin into 0.45 v, iin noise
.include benches/lib/ptat_ref.spice
.include cells/bias_mirror.spice
.options abstol=1e-16 reltol=1e-4
vdd vdd 0 {vdd}
vmref vdd vddm 0
vmdut vdd vddd 0
xref vddm iref ptat_ref
xdut vddd 0 vcn vcnc vcp vcpc iin bias_mirror
viref_vcn iref vcn 0

* iin into the core input node, held at 0.45 v
viin iin nin 0
vnin nin 0 dc 0.45 ac 1
hiin nout 0 viin 1

* unit nfet at vcn, cascoded, drain at 0.35 v
xun1 un1 vcn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xun1c un1d vcnc un1 0 sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
vun un1dv un1d 0
vund un1dv 0 0.35
* unit nfet at vcn alone, drain at 0.9 v
xun2 un2 vcn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
vun2 un2 0 0.9
* unit pfet at vcp, cascoded, drain at vdd - 0.4 v
xup1 up1 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xup1c up1d vcpc up1 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
vup up1d up1dv 0
vupd up1dv 0 {vdd-0.4}
* unit pfet at vcp alone, drain at 0.9 v
xup2 up2 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
vup2 up2 0 0.9

* small-signal current on iref, for the line response
* iin noise: .noise at the 0.45 v node, read through hiin
iac 0 iref dc 0 ac 1n

.control
set num_threads=1
noise v(nout) vnin lin 1 1e3 1e3
setplot noise1
let iin_noise_pa = onoise_spectrum*1e12
echo "iin_noise_pa = $&iin_noise_pa"
op
let iin_na = i(viin)*1e9
let iref_na = i(vmdut)*1e9
let vref_v = v(iref)
let vcn_v = v(vcn)
let vcnc_v = v(vcnc)
let vcp_v = v(vcp)
let vcpc_v = v(vcpc)
let vcp_drop_v = v(vdd) - v(vcp)
let vcpc_drop_v = v(vdd) - v(vcpc)
let vb_v = v(xdut.vb)
let n1_v = v(xdut.n1)
let un1_src_v = v(un1)
let up1_src_drop_v = v(vdd) - v(up1)
let o2_drop_v = v(vdd) - v(xdut.o2)
let o1_drop_v = v(vdd) - v(xdut.o1)
let icn_casc_na = i(vun)*1e9
let icn_na = -i(vun2)*1e9
let icp_casc_na = i(vup)*1e9
let icp_na = i(vup2)*1e9
let iown_na = iref_na - iin_na
echo "iin_na = $&iin_na"
echo "supply_na = $&iref_na"
echo "own_na = $&iown_na"
echo "vref_v = $&vref_v"
echo "vcn_v = $&vcn_v"
echo "vcnc_v = $&vcnc_v"
echo "vcp_v = $&vcp_v"
echo "vcpc_v = $&vcpc_v"
echo "vcp_drop_v = $&vcp_drop_v"
echo "vcpc_drop_v = $&vcpc_drop_v"
echo "vb_v = $&vb_v"
echo "n1_v = $&n1_v"
echo "un1_src_v = $&un1_src_v"
echo "up1_src_drop_v = $&up1_src_drop_v"
echo "o1_drop_v = $&o1_drop_v"
echo "o2_drop_v = $&o2_drop_v"
echo "icn_casc_na = $&icn_casc_na"
echo "icn_na = $&icn_na"
echo "icp_casc_na = $&icp_casc_na"
echo "icp_na = $&icp_na"

* iin compliance over the core input range
alter vnin dc = 0.40
op
let iin_040_na = i(viin)*1e9
echo "iin_040_na = $&iin_040_na"
alter vnin dc = 0.50
op
let iin_050_na = i(viin)*1e9
echo "iin_050_na = $&iin_050_na"
alter vnin dc = 0.45
* line response to a current on iref: the lines are unfiltered, so this reads the decoupling corner
alter vnin ac = 0
ac dec 10 1 1e6
let r_vb = vdb(xdut.vb) - vdb(iref)
meas ac r_vb_1k_db find r_vb at=1e3
.endc
.end
