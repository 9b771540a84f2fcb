.subckt ope VDD VSS VCN V1 V2 VTH
* comparator on v1 against vth, with hysteresis: trips near vth - 70 mV, lets go near vth - 49 mV
xmt1 NT VCN NT1 VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ tail: four units in series, about 3 nA
xmt2 NT1 VCN NT2 VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt3 NT2 VCN NT3 VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt4 NT3 VCN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm1 A V1 NT VSS sky130_fd_pr__nfet_01v8 w=30 l=10 ad=8.7 as=8.7 pd=60.58 ps=60.58   $ three times xm2: the trip sits n ut ln 3 below vth
xm2 B VTH NT VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ vth side, w*l 100
xd1 A A VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ load diode
xd2 B B VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ load diode
xx1 A B VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58   $ cross pair 1.4 times the diodes: about 20 mV of hysteresis
xx2 B A VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
* output: the b-side copy against four units in series drives the pull-down gate rail to rail
xo G B VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ twice the diode
xs1 G VCN S1 VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ four units in series
xs2 S1 VCN S2 VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs3 S2 VCN S3 VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs4 S3 VCN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* pull-down on v2: gate at vss while v1 is valid, tens of microamperes when tripped
xpd V2 G VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire loads: 2 fF plus 1 fF a pin, 20 fF on a port
cw_nt NT VSS 5f
cw_nt1 NT1 VSS 4f
cw_nt2 NT2 VSS 4f
cw_nt3 NT3 VSS 4f
cw_a A VSS 7f
cw_b B VSS 8f
cw_g G VSS 5f
cw_s1 S1 VSS 4f
cw_s2 S2 VSS 4f
cw_s3 S3 VSS 4f
cw_v1 V1 VSS 20f
cw_v2 V2 VSS 20f
cw_vth VTH VSS 20f
.ends ope
