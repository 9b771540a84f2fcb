bpf_core start-up from the rails, with and without ope
.options abstol=1e-15 reltol=1e-4
.include cells/bpf_core.spice
.include cells/ope.spice

vdd VDD 0 {vdd}
* stand-in bias lines, held from the start: 10 nA into unit diodes, cascode gates offset by ideal sources
iref_n VDD VCN 10n
xbn VCN VCN 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
ecnc VCNC ncx VCN 0 1
vcnc ncx 0 0.2
iref_p VCP 0 10n
xbp VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
ecpc VCPC pcx VCP 0 1
vcpc pcx 0 -0.25

iin_00n VDD IN_00n 35n
xop_00n OH_00n OH_00n VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
vam_00n OH_00n OUT_00n 0
x_00n VDD 0 VCN VCNC VCP VCPC IN_00n OUT_00n V1_00n V2_00n VTH_00n LA_00n LA_00n LB_00n LB_00n bpf_core
.ic v(V1_00n)=0 v(V2_00n)=0
iin_00o VDD IN_00o 35n
xop_00o OH_00o OH_00o VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
vam_00o OH_00o OUT_00o 0
x_00o VDD 0 VCN VCNC VCP VCPC IN_00o OUT_00o V1_00o V2_00o VTH_00o LA_00o LA_00o LB_00o LB_00o bpf_core
xope_00o VDD 0 VCN V1_00o V2_00o VTH_00o ope
.ic v(V1_00o)=0 v(V2_00o)=0
iin_0vn VDD IN_0vn 35n
xop_0vn OH_0vn OH_0vn VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
vam_0vn OH_0vn OUT_0vn 0
x_0vn VDD 0 VCN VCNC VCP VCPC IN_0vn OUT_0vn V1_0vn V2_0vn VTH_0vn LA_0vn LA_0vn LB_0vn LB_0vn bpf_core
.ic v(V1_0vn)=0 v(V2_0vn)={vdd}
iin_0vo VDD IN_0vo 35n
xop_0vo OH_0vo OH_0vo VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
vam_0vo OH_0vo OUT_0vo 0
x_0vo VDD 0 VCN VCNC VCP VCPC IN_0vo OUT_0vo V1_0vo V2_0vo VTH_0vo LA_0vo LA_0vo LB_0vo LB_0vo bpf_core
xope_0vo VDD 0 VCN V1_0vo V2_0vo VTH_0vo ope
.ic v(V1_0vo)=0 v(V2_0vo)={vdd}
iin_v0n VDD IN_v0n 35n
xop_v0n OH_v0n OH_v0n VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
vam_v0n OH_v0n OUT_v0n 0
x_v0n VDD 0 VCN VCNC VCP VCPC IN_v0n OUT_v0n V1_v0n V2_v0n VTH_v0n LA_v0n LA_v0n LB_v0n LB_v0n bpf_core
.ic v(V1_v0n)={vdd} v(V2_v0n)=0
iin_v0o VDD IN_v0o 35n
xop_v0o OH_v0o OH_v0o VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
vam_v0o OH_v0o OUT_v0o 0
x_v0o VDD 0 VCN VCNC VCP VCPC IN_v0o OUT_v0o V1_v0o V2_v0o VTH_v0o LA_v0o LA_v0o LB_v0o LB_v0o bpf_core
xope_v0o VDD 0 VCN V1_v0o V2_v0o VTH_v0o ope
.ic v(V1_v0o)={vdd} v(V2_v0o)=0
iin_vvn VDD IN_vvn 35n
xop_vvn OH_vvn OH_vvn VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
vam_vvn OH_vvn OUT_vvn 0
x_vvn VDD 0 VCN VCNC VCP VCPC IN_vvn OUT_vvn V1_vvn V2_vvn VTH_vvn LA_vvn LA_vvn LB_vvn LB_vvn bpf_core
.ic v(V1_vvn)={vdd} v(V2_vvn)={vdd}
iin_vvo VDD IN_vvo 35n
xop_vvo OH_vvo OH_vvo VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
vam_vvo OH_vvo OUT_vvo 0
x_vvo VDD 0 VCN VCNC VCP VCPC IN_vvo OUT_vvo V1_vvo V2_vvo VTH_vvo LA_vvo LA_vvo LB_vvo LB_vvo bpf_core
xope_vvo VDD 0 VCN V1_vvo V2_vvo VTH_vvo ope
.ic v(V1_vvo)={vdd} v(V2_vvo)={vdd}
* reference copy for the valid state
iin_r VDD IN_r 35n
xop_r OH_r OH_r VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
vam_r OH_r OUT_r 0
x_r VDD 0 VCN VCNC VCP VCPC IN_r OUT_r V1_r V2_r VTH_r LA_r LA_r LB_r LB_r bpf_core
xope_r VDD 0 VCN V1_r V2_r VTH_r ope
.ic v(V1_r)=0.83 v(V2_r)=0.46
* vcn starts near its operating point, vcp at vss (its diode pulls it up at once)
.ic v(VCN)=0.45

.control
set num_threads=1
tran 2u 10m 0 10u uic
* the valid state: the end of the reference copy, which starts there
let nr = length(time)-1
let v1v = v(V1_r)[$&nr]
let v2v = v(V2_r)[$&nr]
let iov = i(vam_r)[$&nr]
let iov_na = iov*1e9
echo "valid_v1 = $&v1v"
echo "valid_v2 = $&v2v"
echo "valid_iout_na = $&iov_na"
set v1s = $&v1v
set v2s = $&v2v
set ios = $&iov
let ok = (abs(i(vam_00n)-$ios) lt 0.02*$ios) and (abs(v(V1_00n)-$v1s) lt 0.005) and (abs(v(V2_00n)-$v2s) lt 0.005)
let nl = length(ok)-1
let okend = ok[$&nl]
if okend > 0.5
  if ok[0] > 0.5
    let tv = 0
  else
    meas tran tlast when ok=0.5 rise=last
    let tv = tlast*1e3
  end
else
  let tv = 10
end
echo "t_valid_ms_00_noope = $&tv"
let e1 = v(V1_00n)[$&nl]
let e2 = v(V2_00n)[$&nl]
let ei = i(vam_00n)[$&nl]*1e9
echo "end_v1_00_noope = $&e1"
echo "end_v2_00_noope = $&e2"
echo "end_iout_na_00_noope = $&ei"
let ok = (abs(i(vam_00o)-$ios) lt 0.02*$ios) and (abs(v(V1_00o)-$v1s) lt 0.005) and (abs(v(V2_00o)-$v2s) lt 0.005)
let nl = length(ok)-1
let okend = ok[$&nl]
if okend > 0.5
  if ok[0] > 0.5
    let tv = 0
  else
    meas tran tlast when ok=0.5 rise=last
    let tv = tlast*1e3
  end
else
  let tv = 10
end
echo "t_valid_ms_00_ope = $&tv"
let e1 = v(V1_00o)[$&nl]
let e2 = v(V2_00o)[$&nl]
let ei = i(vam_00o)[$&nl]*1e9
echo "end_v1_00_ope = $&e1"
echo "end_v2_00_ope = $&e2"
echo "end_iout_na_00_ope = $&ei"
let ok = (abs(i(vam_0vn)-$ios) lt 0.02*$ios) and (abs(v(V1_0vn)-$v1s) lt 0.005) and (abs(v(V2_0vn)-$v2s) lt 0.005)
let nl = length(ok)-1
let okend = ok[$&nl]
if okend > 0.5
  if ok[0] > 0.5
    let tv = 0
  else
    meas tran tlast when ok=0.5 rise=last
    let tv = tlast*1e3
  end
else
  let tv = 10
end
echo "t_valid_ms_0v_noope = $&tv"
let e1 = v(V1_0vn)[$&nl]
let e2 = v(V2_0vn)[$&nl]
let ei = i(vam_0vn)[$&nl]*1e9
echo "end_v1_0v_noope = $&e1"
echo "end_v2_0v_noope = $&e2"
echo "end_iout_na_0v_noope = $&ei"
let ok = (abs(i(vam_0vo)-$ios) lt 0.02*$ios) and (abs(v(V1_0vo)-$v1s) lt 0.005) and (abs(v(V2_0vo)-$v2s) lt 0.005)
let nl = length(ok)-1
let okend = ok[$&nl]
if okend > 0.5
  if ok[0] > 0.5
    let tv = 0
  else
    meas tran tlast when ok=0.5 rise=last
    let tv = tlast*1e3
  end
else
  let tv = 10
end
echo "t_valid_ms_0v_ope = $&tv"
let e1 = v(V1_0vo)[$&nl]
let e2 = v(V2_0vo)[$&nl]
let ei = i(vam_0vo)[$&nl]*1e9
echo "end_v1_0v_ope = $&e1"
echo "end_v2_0v_ope = $&e2"
echo "end_iout_na_0v_ope = $&ei"
let ok = (abs(i(vam_v0n)-$ios) lt 0.02*$ios) and (abs(v(V1_v0n)-$v1s) lt 0.005) and (abs(v(V2_v0n)-$v2s) lt 0.005)
let nl = length(ok)-1
let okend = ok[$&nl]
if okend > 0.5
  if ok[0] > 0.5
    let tv = 0
  else
    meas tran tlast when ok=0.5 rise=last
    let tv = tlast*1e3
  end
else
  let tv = 10
end
echo "t_valid_ms_v0_noope = $&tv"
let e1 = v(V1_v0n)[$&nl]
let e2 = v(V2_v0n)[$&nl]
let ei = i(vam_v0n)[$&nl]*1e9
echo "end_v1_v0_noope = $&e1"
echo "end_v2_v0_noope = $&e2"
echo "end_iout_na_v0_noope = $&ei"
let ok = (abs(i(vam_v0o)-$ios) lt 0.02*$ios) and (abs(v(V1_v0o)-$v1s) lt 0.005) and (abs(v(V2_v0o)-$v2s) lt 0.005)
let nl = length(ok)-1
let okend = ok[$&nl]
if okend > 0.5
  if ok[0] > 0.5
    let tv = 0
  else
    meas tran tlast when ok=0.5 rise=last
    let tv = tlast*1e3
  end
else
  let tv = 10
end
echo "t_valid_ms_v0_ope = $&tv"
let e1 = v(V1_v0o)[$&nl]
let e2 = v(V2_v0o)[$&nl]
let ei = i(vam_v0o)[$&nl]*1e9
echo "end_v1_v0_ope = $&e1"
echo "end_v2_v0_ope = $&e2"
echo "end_iout_na_v0_ope = $&ei"
let ok = (abs(i(vam_vvn)-$ios) lt 0.02*$ios) and (abs(v(V1_vvn)-$v1s) lt 0.005) and (abs(v(V2_vvn)-$v2s) lt 0.005)
let nl = length(ok)-1
let okend = ok[$&nl]
if okend > 0.5
  if ok[0] > 0.5
    let tv = 0
  else
    meas tran tlast when ok=0.5 rise=last
    let tv = tlast*1e3
  end
else
  let tv = 10
end
echo "t_valid_ms_vv_noope = $&tv"
let e1 = v(V1_vvn)[$&nl]
let e2 = v(V2_vvn)[$&nl]
let ei = i(vam_vvn)[$&nl]*1e9
echo "end_v1_vv_noope = $&e1"
echo "end_v2_vv_noope = $&e2"
echo "end_iout_na_vv_noope = $&ei"
let ok = (abs(i(vam_vvo)-$ios) lt 0.02*$ios) and (abs(v(V1_vvo)-$v1s) lt 0.005) and (abs(v(V2_vvo)-$v2s) lt 0.005)
let nl = length(ok)-1
let okend = ok[$&nl]
if okend > 0.5
  if ok[0] > 0.5
    let tv = 0
  else
    meas tran tlast when ok=0.5 rise=last
    let tv = tlast*1e3
  end
else
  let tv = 10
end
echo "t_valid_ms_vv_ope = $&tv"
let e1 = v(V1_vvo)[$&nl]
let e2 = v(V2_vvo)[$&nl]
let ei = i(vam_vvo)[$&nl]*1e9
echo "end_v1_vv_ope = $&e1"
echo "end_v2_vv_ope = $&e2"
echo "end_iout_na_vv_ope = $&ei"
.endc
.end
