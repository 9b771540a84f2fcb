statespace: capacitor currents of the core over v1 and v2, without and with ope, both sweep directions
vdd VDD 0 {vdd}

* bench lines: the reference's ptat current into unit diodes, as the bias mirror's lines carry it
* (the mirror itself is left out: its 230 devices made each grid point ten times slower)
bn VDD VCN i=10n*(temper+273.15)/300.15
xbn VCN VCN 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
bnc VDD VCNC i=10n*(temper+273.15)/300.15
xbnc VCNC VCNC 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
bp VCP 0 i=10n*(temper+273.15)/300.15
xbp VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
bpc VCPC 0 i=10n*(temper+273.15)/300.15
xbpc VCPC VCPC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
bin_a VDD IN_a i=35n*(temper+273.15)/300.15
bin_b VDD IN_b i=35n*(temper+273.15)/300.15

* two copies; c1 and c2 are replaced by forced state voltages, the output is held by a pfet
* diode at the rectifier's input level, and ope hangs on copy b only
xoh_a OH_a OH_a VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xa VDD 0 VCN VCNC VCP VCPC IN_a OH_a V1_a V2_a VTH_a LA_a LA_a LB_a LB_a bpf_core
xoh_b OH_b OH_b VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb VDD 0 VCN VCNC VCP VCPC IN_b OH_b V1_b V2_b VTH_b LA_b LA_b LB_b LB_b bpf_core
xope_b VDD 0 VCN V1_b V2_b VTH_b ope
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
dc vs1 1.8 0 -0.05 vs2 0 1.8 0.05
let i1_a = i(vs1)
let i2_a = i(vs2)
let i1_b = i(vs1b)
let i2_b = i(vs2b)
wrdata statespace_noope.txt v(V2_a) i1_a i2_a
wrdata statespace_down.txt v(V2_a) i1_b i2_b
* up: v1 from ground at each v2 step, so ope starts tripped
dc vs1 0 1.8 0.05 vs2 0 1.8 0.05
let i1_b = i(vs1b)
let i2_b = i(vs2b)
wrdata statespace_up.txt v(V2_a) i1_b i2_b
.endc
.end
