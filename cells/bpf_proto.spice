.subckt bpf_proto VDD VSS IN VB V1 V2
* layout prototype: each device kind of the band-pass core in its own well
xmp IN IN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ unit pfet diode, n-well at vdd
xm1 VDD IN V1 V1 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ state device size, own p-well, body to source
xm2 V1 V1 V2 V2 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ second p-well beside the first
xmn V2 VB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ unit sink, body in the substrate
* c1 on v1, c2 on v2: top plate first, bottom plate on vss
xc1_0 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_1 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_2 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_3 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_4 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_5 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_6 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_7 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_0 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_1 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_2 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_3 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_4 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_5 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_6 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_7 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends bpf_proto
