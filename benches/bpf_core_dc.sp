bpf_core dc table
.options abstol=1e-15 reltol=1e-4
.include cells/bpf_core.spice

vdd VDD 0 {vdd}
* stand-in bias lines (20 nA from vdd, not the core's): 10 nA into unit diodes, cascode gates offset by ideal sources
iref_n VDD VCN 10n
xbn VCN VCN 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
ecnc VCNC ncx VCN 0 1
vcnc ncx 0 0.2
iref_p VCP 0 10n
xbp VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
ecpc VCPC pcx VCP 0 1
vcpc pcx 0 -0.25

* input: ideal 35 nA; output held by a pfet diode through a 0 V ammeter
iin VDD IN 35n
xop OUTH OUTH VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
vam OUTH OUT 0

xdut VDD 0 VCN VCNC VCP VCPC IN OUT V1 V2 VTH LS1 LS1 LS2 LS2 bpf_core
.nodeset v(V1)=0.91 v(V2)=0.545

.control
set num_threads=1
op
let vth_ = v(VTH)
let iout = i(vam)*1e9
let idd = -i(vdd)*1e9
let icore = idd - 20 - 35 - iout
echo "vdd_v = $&v(VDD)"
echo "vcn = $&v(VCN)"
echo "vcp = $&v(VCP)"
echo "in = $&v(IN)"
echo "ga1 = $&v(xdut.ga1)"
echo "nsa = $&v(xdut.nsa)"
echo "vcpl = $&v(xdut.vcpl)"
echo "v1 = $&v(V1)"
echo "v1c = $&v(xdut.v1c)"
echo "v2 = $&v(V2)"
echo "v2c = $&v(xdut.v2c)"
echo "gc1 = $&v(xdut.gc1)"
echo "nd2 = $&v(xdut.nd2)"
echo "ls1 = $&v(LS1)"
echo "ls2 = $&v(LS2)"
echo "nq = $&v(xdut.nq)"
echo "nr0 = $&v(xdut.nr0)"
echo "vth = $&v(VTH)"
echo "vb1 = $&v(xdut.vb1)"
echo "no = $&v(xdut.no)"
echo "vb2 = $&v(xdut.vb2)"
echo "out = $&v(OUT)"
echo "iout_na = $&iout"
echo "idd_na = $&idd"
echo "core_own_na = $&icore"
* drain-source voltages; a weak-inversion device is saturated above about 4 ut = 0.1 V
* (the lower device of each series pair runs at 20 mV by design: it is the far end of one long channel)
let nsat = 0
let vds_msp = v(VDD)-v(xdut.ga1)
echo "vds_msp = $&vds_msp"
if vds_msp lt 0.1
  echo "not saturated: msp"
  let nsat = nsat + 1
end
let vds_msn = v(IN)-v(xdut.nsn)
echo "vds_msn = $&vds_msn"
if vds_msn lt 0.1
  echo "not saturated: msn"
  let nsat = nsat + 1
end
let vds_msns = v(xdut.nsn)
echo "vds_msns = $&vds_msns"
if vds_msns lt 0.1
  echo "not saturated: msns"
  let nsat = nsat + 1
end
let vds_mnl = v(xdut.npl)
echo "vds_mnl = $&vds_mnl"
if vds_mnl lt 0.1
  echo "not saturated: mnl"
  let nsat = nsat + 1
end
let vds_mp1 = v(VDD)-v(xdut.np1)
echo "vds_mp1 = $&vds_mp1"
if vds_mp1 lt 0.1
  echo "not saturated: mp1"
  let nsat = nsat + 1
end
let vds_mp4 = v(VDD)-v(xdut.np4)
echo "vds_mp4 = $&vds_mp4"
if vds_mp4 lt 0.1
  echo "not saturated: mp4"
  let nsat = nsat + 1
end
let vds_ma1 = v(VDD)-v(V1)
echo "vds_ma1 = $&vds_ma1"
if vds_ma1 lt 0.1
  echo "not saturated: ma1"
  let nsat = nsat + 1
end
let vds_mb1 = v(VDD)-v(V1)
echo "vds_mb1 = $&vds_mb1"
if vds_mb1 lt 0.1
  echo "not saturated: mb1"
  let nsat = nsat + 1
end
let vds_mc1 = v(V1)-v(xdut.v1c)
echo "vds_mc1 = $&vds_mc1"
if vds_mc1 lt 0.1
  echo "not saturated: mc1"
  let nsat = nsat + 1
end
let vds_mq = v(V1)-v(xdut.nq)
echo "vds_mq = $&vds_mq"
if vds_mq lt 0.1
  echo "not saturated: mq"
  let nsat = nsat + 1
end
let vds_mqs = v(xdut.nq)
echo "vds_mqs = $&vds_mqs"
if vds_mqs lt 0.1
  echo "not saturated: mqs"
  let nsat = nsat + 1
end
let vds_mf1 = v(LS1)-v(xdut.v1c)
echo "vds_mf1 = $&vds_mf1"
if vds_mf1 lt 0.1
  echo "not saturated: mf1"
  let nsat = nsat + 1
end
let vds_ms1 = v(xdut.v1c)
echo "vds_ms1 = $&vds_ms1"
if vds_ms1 lt 0.1
  echo "not saturated: ms1"
  let nsat = nsat + 1
end
let vds_mp1c = v(VDD)-v(LS1)
echo "vds_mp1c = $&vds_mp1c"
if vds_mp1c lt 0.1
  echo "not saturated: mp1c"
  let nsat = nsat + 1
end
let vds_mo = v(xdut.no)
echo "vds_mo = $&vds_mo"
if vds_mo lt 0.1
  echo "not saturated: mo"
  let nsat = nsat + 1
end
let vds_moc = v(OUT)-v(xdut.no)
echo "vds_moc = $&vds_moc"
if vds_moc lt 0.1
  echo "not saturated: moc"
  let nsat = nsat + 1
end
let vds_ma2 = v(VDD)-v(V2)
echo "vds_ma2 = $&vds_ma2"
if vds_ma2 lt 0.1
  echo "not saturated: ma2"
  let nsat = nsat + 1
end
let vds_mc2 = v(V2)-v(xdut.v2c)
echo "vds_mc2 = $&vds_mc2"
if vds_mc2 lt 0.1
  echo "not saturated: mc2"
  let nsat = nsat + 1
end
let vds_mf2 = v(LS2)-v(xdut.v2c)
echo "vds_mf2 = $&vds_mf2"
if vds_mf2 lt 0.1
  echo "not saturated: mf2"
  let nsat = nsat + 1
end
let vds_ms2 = v(xdut.v2c)
echo "vds_ms2 = $&vds_ms2"
if vds_ms2 lt 0.1
  echo "not saturated: ms2"
  let nsat = nsat + 1
end
let vds_mp2c = v(VDD)-v(LS2)
echo "vds_mp2c = $&vds_mp2c"
if vds_mp2c lt 0.1
  echo "not saturated: mp2c"
  let nsat = nsat + 1
end
let vds_md2a = v(xdut.nd2)-v(xdut.v2c)
echo "vds_md2a = $&vds_md2a"
if vds_md2a lt 0.1
  echo "not saturated: md2a"
  let nsat = nsat + 1
end
let vds_md2b = v(xdut.gc1)-v(xdut.nd2)
echo "vds_md2b = $&vds_md2b"
if vds_md2b lt 0.1
  echo "not saturated: md2b"
  let nsat = nsat + 1
end
let vds_mp3c = v(VDD)-v(xdut.gc1)
echo "vds_mp3c = $&vds_mp3c"
if vds_mp3c lt 0.1
  echo "not saturated: mp3c"
  let nsat = nsat + 1
end
let vds_mr0 = v(xdut.nr0)
echo "vds_mr0 = $&vds_mr0"
if vds_mr0 lt 0.1
  echo "not saturated: mr0"
  let nsat = nsat + 1
end
let vds_mr1 = v(VTH)-v(xdut.nr0)
echo "vds_mr1 = $&vds_mr1"
if vds_mr1 lt 0.1
  echo "not saturated: mr1"
  let nsat = nsat + 1
end
let vds_mrb = v(xdut.vb1)-v(VTH)
echo "vds_mrb = $&vds_mrb"
if vds_mrb lt 0.1
  echo "not saturated: mrb"
  let nsat = nsat + 1
end
let vds_mp4c = v(VDD)-v(xdut.vb1)
echo "vds_mp4c = $&vds_mp4c"
if vds_mp4c lt 0.1
  echo "not saturated: mp4c"
  let nsat = nsat + 1
end
let vds_mr2 = v(VDD)-v(xdut.vb2)
echo "vds_mr2 = $&vds_mr2"
if vds_mr2 lt 0.1
  echo "not saturated: mr2"
  let nsat = nsat + 1
end
let vds_mr2s = v(xdut.vb2)-v(xdut.nr2)
echo "vds_mr2s = $&vds_mr2s"
if vds_mr2s lt 0.1
  echo "not saturated: mr2s"
  let nsat = nsat + 1
end
echo "n_unsaturated = $&nsat"
.endc
.end
