.subckt ope VDD VSS VCN VCP V1 V2 VTH
* comparator: trips when v1 falls 70 mV below vth (quiescent v1)
xmt NT VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ fifth of a unit: 2 nA tail
xm1 VDD V1 NT VSS sky130_fd_pr__nfet_01v8 w=60 l=10 ad=17.4 as=17.4 pd=120.58 ps=120.58   $ 6x xm2: trip at vth - n ut ln 6
xm2 ND VTH NT VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ reference side, wl 100
xm3 ND ND VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ mirror diode, unit pfet
xm4 NO ND VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ copies xm2's share of the tail
xm5 NO VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ half the tail: no at vss while v1 is valid
* pull-down on v2: on only in the false state (v1 low, v2 high)
xmpd V2 NO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ gate at vss when valid: femtoamperes; microamperes when on
* wire loads: 2 fF plus 1 fF a pin; 20 fF on a bias line that leaves the leaf
cw_nt NT VSS 5f
cw_no NO VSS 6f
cw_nd ND VSS 5f
cw_vcn VCN VSS 20f
cw_vcp VCP VSS 20f
.ends ope
