bpf_core state space: capacitor currents over v1, v2, without and with ope
.include benches/lib/ptat_ref.spice

vdd VDD 0 {vdd}
* bias lines from the ptat reference and the real bias mirror; its iin goes to a stand-in diode
xref VDD VCN ptat_ref
xbias VDD 0 VCN VCNC VCP VCPC IINX bias_mirror
xiinx IINX IINX 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* two copies: the state nodes forced by sources in place of c1 and c2 (dc: the capacitors carry nothing)
* each copy's input takes iin (35 nA) from a bench source, since the mirror has one iin output
iin_a VDD IN_a 35n
xop_a OH_a OH_a VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xa VDD 0 VCN VCNC VCP VCPC IN_a OH_a V1_a V2_a VTH_a LA_a LA_a LB_a LB_a bpf_core
iin_b VDD IN_b 35n
xop_b OH_b OH_b VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb VDD 0 VCN VCNC VCP VCPC IN_b OH_b V1_b V2_b VTH_b LA_b LA_b LB_b LB_b bpf_core
xope_b VDD 0 VCN VCP V1_b V2_b VTH_b ope
* a free copy with ope gives the valid state for reference
iin_c VDD IN_c 35n
xop_c OH_c OH_c VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc VDD 0 VCN VCNC VCP VCPC IN_c OH_c V1_c V2_c VTH_c LA_c LA_c LB_c LB_c bpf_core
xope_c VDD 0 VCN VCP V1_c V2_c VTH_c ope
.nodeset v(V1_c)=0.91 v(V2_c)=0.545
vs1 V1_a 0 0.9
vs2 V2_a 0 0.5
e1 X1 0 V1_a 0 1
e2 X2 0 V2_a 0 1
vs1b V1_b X1 0
vs2b V2_b X2 0

.control
set num_threads=1
op
echo "valid_v1 = $&v(V1_c)"
echo "valid_v2 = $&v(V2_c)"
wrdata statespace_valid.txt v(V1_c) v(V2_c)
dc vs1 0 1.8 0.12 vs2 0 1.8 0.12
* current into each state node from the circuit = the capacitor's current
let i1_a = i(vs1)
let i2_a = i(vs2)
let i1_b = i(vs1b)
let i2_b = i(vs2b)
wrdata statespace_noope.txt v(V2_a) i1_a i2_a
wrdata statespace_ope.txt v(V2_a) i1_b i2_b
let npts = length(i1_a)
echo "grid_points = $&npts"
.endc
.end
