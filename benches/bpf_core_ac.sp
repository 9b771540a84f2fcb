bpf_core ac response and distortion
.options abstol=1e-15 reltol=1e-4
.include cells/bpf_core.spice

vdd VDD 0 {vdd}
* stand-in bias lines: 10 nA into unit diodes; cascode gates offset by ideal sources as the bias mirror sets them
iref_n VDD VCN 10n
xbn VCN VCN 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
ecnc VCNC ncx VCN 0 1
vcnc ncx 0 0.14
iref_p VCP 0 10n
xbp VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
ecpc VCPC pcx VCP 0 1
vcpc pcx 0 -0.1

* input: ideal 35 nA; output held by a pfet diode through a 0 V ammeter
iin VDD IN dc 35n ac 1 sin(35n 14n 1k)
xop OUTH OUTH VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
vam OUTH OUT 0

xdut VDD 0 VCN VCNC VCP VCPC IN OUT V1 V2 VTH LS1 LS1 LS2 LS2 bpf_core
.nodeset v(V1)=0.83 v(V2)=0.46

.control
set num_threads=1
op
let iq = i(vam)*1e9
echo "op_v1 = $&v(V1)"
echo "op_v2 = $&v(V2)"
echo "op_iout_na = $&iq"
ac dec 100 50 20k
let mag = abs(i(vam))
let dm = deriv(mag)
meas ac fpk when dm=0 fall=1
meas ac pk max mag
let th = pk/sqrt(2)
meas ac flo when mag=th rise=1
meas ac fhi when mag=th fall=1
let q = fpk/(fhi-flo)
let f0_hz = fpk
echo "f0_hz = $&f0_hz"
echo "q = $&q"
echo "gain_pk = $&pk"
tran 1u 20m 0 2u
linearize i(vam)
let x = i(vam)[10000,19999]
let t = time[10000,19999]
let h = 1
let a1 = 0
let s2 = 0
while h < 10
  let re = mean(x*cos(2*pi*h*1e3*t))
  let im = mean(x*sin(2*pi*h*1e3*t))
  let a = 2*sqrt(re*re+im*im)
  if h = 1
    let a1 = a
  else
    let s2 = s2 + a*a
  end
  let hd = 100*a/a1
  echo "hd_$&h = $&hd"
  let h = h + 1
end
let thd_pct = 100*sqrt(s2)/a1
let out_pk_na = a1*1e9
echo "out_pk_na = $&out_pk_na"
echo "thd_pct = $&thd_pct"
.endc
.end
