.subckt lpf_smooth VDD VSS VCN VCNC VCP VCPC IN OUT
* log-domain integrator: c dvc/dt = i2 - itau with i2*iout = iin*itau, so tau diout/dt = iin - iout, tau = c n ut/itau
* m2 and md sit in their own p-well, body to vc
xm1 IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ input diode, small gate: in follows the rectified current
xm2 D2 IN VC VC sky130_fd_pr__nfet_01v8 w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ 125x the w/l of m1: lifts vc 0.17 V off vss; small gate on in
xm2c VDD U2 D2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cascode: d2 sits at u, m2 sees md's drain voltage
xmd U U VC VC sky130_fd_pr__nfet_01v8 w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ itau diode on vc, matches m2
xmo DO U VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ output, matches m1: dc gain 1
xmoc OD U2 DO VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cascode: mo's drain near its gate, as m1's
xmdt U2 U2 U VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stacked diode, gate of both cascodes
* itau: one reference, three equal pfet copies
* one copy feeds u, two are folded out of vc, so the sink is 2 itau by matching: the gain is itau/(isink - itau)
xta0 TA VCN TA1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ itau about 0.25 nA, ten narrow segments
xta1 TA1 VCN TA2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xta2 TA2 VCN TA3 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xta3 TA3 VCN TA4 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xta4 TA4 VCN TA5 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xta5 TA5 VCN TA6 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xta6 TA6 VCN TA7 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xta7 TA7 VCN TA8 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xta8 TA8 VCN TA9 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xta9 TA9 VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtad TA TA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ reference diode
xtau U2 TA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb TS TA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtc TS TA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtst TS TS TSM VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stacked diode: the sink's drain sits at tsm, as the diode's
xtsd TSM TSM VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtsk VC TS TSK VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtsm TSK TSM VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ienv sourced to out
xpod OD OD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpo OUT OD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vc off vdd
xkd VSS VSS VC VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ pfet diode: conducts above 0.5 V, vc works below 0.45 V
xc0 VC VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24  $ 1.15 pF and the wells of m2 and md: corner 340 to 550 Hz
* wire load: 2 fF + 1 fF per pin
cw_D2 D2 VSS 4f
cw_DO DO VSS 4f
cw_IN IN VSS 5f
cw_OD OD VSS 6f
cw_OUT OUT VSS 3f
cw_TA TA VSS 8f
cw_TA1 TA1 VSS 4f
cw_TA2 TA2 VSS 4f
cw_TA3 TA3 VSS 4f
cw_TA4 TA4 VSS 4f
cw_TA5 TA5 VSS 4f
cw_TA6 TA6 VSS 4f
cw_TA7 TA7 VSS 4f
cw_TA8 TA8 VSS 4f
cw_TA9 TA9 VSS 4f
cw_TS TS VSS 7f
cw_TSK TSK VSS 4f
cw_TSM TSM VSS 6f
cw_U U VSS 6f
cw_U2 U2 VSS 7f
cw_VC VC VSS 7f
cw_VCN VCN VSS 12f
.ends lpf_smooth
