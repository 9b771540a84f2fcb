bpf_core dc table: node voltages, branch currents and the drain-source margin of every device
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
iin VDD IN 35n
xop OUTH OUTH VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
vam OUTH OUT 0

xdut VDD 0 VCN VCNC VCP VCPC IN OUT V1 V2 VTH LS1 LS1 LS2 LS2 bpf_core
.nodeset v(V1)=0.83 v(V2)=0.46

.control
set num_threads=1
op
let iout_na = i(vam)*1e9
let idd_na = -i(vdd)*1e9
let core_own_na = idd_na - 20 - 35 - iout_na
echo "iout_na = $&iout_na"
echo "core_own_na = $&core_own_na"
let in_v = v(IN)
echo "in_v = $&in_v"
let ga1_v = v(xdut.ga1)
echo "ga1_v = $&ga1_v"
let nsa_v = v(xdut.nsa)
echo "nsa_v = $&nsa_v"
let v1_v = v(V1)
echo "v1_v = $&v1_v"
let v1c_v = v(xdut.v1c)
echo "v1c_v = $&v1c_v"
let v2_v = v(V2)
echo "v2_v = $&v2_v"
let v2c_v = v(xdut.v2c)
echo "v2c_v = $&v2c_v"
let gc1_v = v(xdut.gc1)
echo "gc1_v = $&gc1_v"
let nd2_v = v(xdut.nd2)
echo "nd2_v = $&nd2_v"
let ls1_v = v(LS1)
echo "ls1_v = $&ls1_v"
let ls2_v = v(LS2)
echo "ls2_v = $&ls2_v"
let vth_v = v(VTH)
echo "vth_v = $&vth_v"
let vb1_v = v(xdut.vb1)
echo "vb1_v = $&vb1_v"
let vb2_v = v(xdut.vb2)
echo "vb2_v = $&vb2_v"
let no_v = v(xdut.no)
echo "no_v = $&no_v"
let out_v = v(OUT)
echo "out_v = $&out_v"
* drain-source voltage of every saturated device from its node voltages (the extracted netlist renames
* devices); weak inversion saturates above about 4 ut = 0.1 V. The lower device of each series pair and
* the diodes are left out: they run at small vds by design
let nsat = 0
let vds = v(IN) - v(xdut.nsn)
echo "vds_msn = $&vds"
if vds lt 0.1
  echo "not saturated: xmsn"
  let nsat = nsat + 1
end
let vds = v(xdut.nsn) - 0
echo "vds_msns = $&vds"
if vds lt 0.1
  echo "not saturated: xmsns"
  let nsat = nsat + 1
end
let vds = v(VDD) - v(V1)
echo "vds_ma1 = $&vds"
if vds lt 0.1
  echo "not saturated: xma1"
  let nsat = nsat + 1
end
let vds = v(VDD) - v(V1)
echo "vds_mb1 = $&vds"
if vds lt 0.1
  echo "not saturated: xmb1"
  let nsat = nsat + 1
end
let vds = v(V1) - v(xdut.v1c)
echo "vds_mc1 = $&vds"
if vds lt 0.1
  echo "not saturated: xmc1"
  let nsat = nsat + 1
end
let vds = v(V1) - v(xdut.nq)
echo "vds_mq = $&vds"
if vds lt 0.1
  echo "not saturated: xmq"
  let nsat = nsat + 1
end
let vds = v(xdut.nq) - 0
echo "vds_mqs0 = $&vds"
if vds lt 0.1
  echo "not saturated: xmqs0"
  let nsat = nsat + 1
end
let vds = v(xdut.nq) - v(xdut.nqh)
echo "vds_mqsh = $&vds"
if vds lt 0.1
  echo "not saturated: xmqsh"
  let nsat = nsat + 1
end
let vds = v(LS1) - v(xdut.v1c)
echo "vds_mf1 = $&vds"
if vds lt 0.1
  echo "not saturated: xmf1"
  let nsat = nsat + 1
end
let vds = v(xdut.v1c) - 0
echo "vds_ms1 = $&vds"
if vds lt 0.1
  echo "not saturated: xms1"
  let nsat = nsat + 1
end
let vds = v(OUT) - v(xdut.no)
echo "vds_moc = $&vds"
if vds lt 0.1
  echo "not saturated: xmoc"
  let nsat = nsat + 1
end
let vds = v(xdut.no) - 0
echo "vds_mo = $&vds"
if vds lt 0.1
  echo "not saturated: xmo"
  let nsat = nsat + 1
end
let vds = v(VDD) - v(V2)
echo "vds_ma2 = $&vds"
if vds lt 0.1
  echo "not saturated: xma2"
  let nsat = nsat + 1
end
let vds = v(V2) - v(xdut.v2c)
echo "vds_mc2 = $&vds"
if vds lt 0.1
  echo "not saturated: xmc2"
  let nsat = nsat + 1
end
let vds = v(LS2) - v(xdut.v2c)
echo "vds_mf2 = $&vds"
if vds lt 0.1
  echo "not saturated: xmf2"
  let nsat = nsat + 1
end
let vds = v(xdut.v2c) - 0
echo "vds_ms2 = $&vds"
if vds lt 0.1
  echo "not saturated: xms2"
  let nsat = nsat + 1
end
let vds = v(VDD) - v(xdut.vb2)
echo "vds_mr2 = $&vds"
if vds lt 0.1
  echo "not saturated: xmr2"
  let nsat = nsat + 1
end
let vds = v(xdut.vb2) - 0
echo "vds_mr2s = $&vds"
if vds lt 0.1
  echo "not saturated: xmr2s"
  let nsat = nsat + 1
end
let vds = v(VDD) - v(xdut.ga1)
echo "vsd_msp = $&vds"
if vds lt 0.1
  echo "not saturated: xmsp"
  let nsat = nsat + 1
end
let vds = v(VDD) - v(xdut.np1)
echo "vsd_mp1 = $&vds"
if vds lt 0.1
  echo "not saturated: xmp1"
  let nsat = nsat + 1
end
let vds = v(xdut.np1) - v(LS1)
echo "vsd_mp1c = $&vds"
if vds lt 0.1
  echo "not saturated: xmp1c"
  let nsat = nsat + 1
end
let vds = v(VDD) - v(xdut.np2)
echo "vsd_mp2 = $&vds"
if vds lt 0.1
  echo "not saturated: xmp2"
  let nsat = nsat + 1
end
let vds = v(xdut.np2) - v(LS2)
echo "vsd_mp2c = $&vds"
if vds lt 0.1
  echo "not saturated: xmp2c"
  let nsat = nsat + 1
end
let vds = v(VDD) - v(xdut.np3)
echo "vsd_mp3 = $&vds"
if vds lt 0.1
  echo "not saturated: xmp3"
  let nsat = nsat + 1
end
let vds = v(xdut.np3) - v(xdut.gc1)
echo "vsd_mp3c = $&vds"
if vds lt 0.1
  echo "not saturated: xmp3c"
  let nsat = nsat + 1
end
let vds = v(VDD) - v(xdut.vb1)
echo "vsd_mp4 = $&vds"
if vds lt 0.1
  echo "not saturated: xmp4"
  let nsat = nsat + 1
end
echo "not_saturated = $&nsat"
.endc
.end
