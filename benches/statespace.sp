statespace: capacitor currents of the core over v1 and v2, without and with ope, both sweep directions
.include benches/lib/ptat_ref.spice
vdd VDD 0 {vdd}

* two copies, each on its own reference and bias mirror; c1 and c2 are replaced by forced state voltages
* the output is held by the rectifier's input level (a pfet diode); ope hangs on copy b only
xref_a VDD IREF_a ptat_ref
xbias_a VDD 0 IREF_a VCN_a VCNC_a VCP_a VCPC_a IN_a bias_mirror
xoh_a OH_a OH_a VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xa VDD 0 VCN_a VCNC_a VCP_a VCPC_a IN_a OH_a V1_a V2_a VTH_a LA_a LA_a LB_a LB_a bpf_core
xref_b VDD IREF_b ptat_ref
xbias_b VDD 0 IREF_b VCN_b VCNC_b VCP_b VCPC_b IN_b bias_mirror
xoh_b OH_b OH_b VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb VDD 0 VCN_b VCNC_b VCP_b VCPC_b IN_b OH_b V1_b V2_b VTH_b LA_b LA_b LB_b LB_b bpf_core
xope_b VDD 0 VCN_b V1_b V2_b VTH_b ope
* the state nodes' p-well junctions, as in the channel
xdw_v1a V1_a VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=535e-12 perim=105e-6
xdw_v2a V2_a VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=255e-12 perim=66e-6
xdw_v1b V1_b VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=535e-12 perim=105e-6
xdw_v2b V2_b VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=255e-12 perim=66e-6
vs1 V1_a 0 0.8
vs2 V2_a 0 0.5
e1 X1 0 V1_a 0 1
e2 X2 0 V2_a 0 1
vs1b V1_b X1 0
vs2b V2_b X2 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the valid state: the channel's quiescent v1 is the replica vth
op
let vth_v = v(VTH_b)
echo "vth_v = $&vth_v"
* down: v1 from the top rail at each v2 step, so ope starts let go
dc vs1 1.8 0 -0.03 vs2 0 1.8 0.03
let i1_a = i(vs1)
let i2_a = i(vs2)
let i1_b = i(vs1b)
let i2_b = i(vs2b)
wrdata statespace_noope.txt v(V2_a) i1_a i2_a
wrdata statespace_down.txt v(V2_a) i1_b i2_b
* up: v1 from ground at each v2 step, so ope starts tripped
dc vs1 0 1.8 0.03 vs2 0 1.8 0.03
let i1_b = i(vs1b)
let i2_b = i(vs2b)
wrdata statespace_up.txt v(V2_a) i1_b i2_b
.endc
.end
