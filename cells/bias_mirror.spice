.subckt bias_mirror VDD VSS IREF VCNC VCP VCPC IIN
* iref diode, cascoded; pin = vgs of the unit, 0.50 v at ss_cold
xm1c IREF VCNC n1 VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ the vcnc unit: holds n1 near 0.15 v
xm1 n1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ the vcn unit: w*l = 100
* vcp: unit pfet diode at half current in two segments, cascoded, 5 na
xn2a n2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit in two segments: 5 na
xn2b n2m IREF n2 VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ second segment
xn2c VCP VCNC n2m VSS sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ cascode at the unit cascode density
xp2c VCP VCPC p2 VDD sky130_fd_pr__pfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ cascode at the unit cascode density
xp2a p2m VCP VDD VDD sky130_fd_pr__pfet_01v8 w=4.6 l=20 ad=1.334 as=1.334 pd=9.78 ps=9.78  $ unit at half current in two segments, w trimmed: a stack conducts more than its length says
xp2b p2 VCP p2m VDD sky130_fd_pr__pfet_01v8 w=4.6 l=20 ad=1.334 as=1.334 pd=9.78 ps=9.78  $ second segment
* vcnc: 2.5 na into a 13-segment nfet diode, l = 260 um
* the vcnc source hangs on vcp, whose cascode hangs on vcnc: a zero-current state, left by this follower
xsu VDD IREF VCNC VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ start-up: lifts vcnc while iref sits high; vgs about -0.15 v once the diode conducts
xp31 p31 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit in five segments: 2.5 na
xp32 p32 VCP p31 VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp33 p33 VCP p32 VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp34 p34 VCP p33 VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp35 VCNC VCP p34 VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs1 VCNC VCNC s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ segment: its density puts vcnc 0.14 v over vcn
xs2 s1 VCNC s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3 s2 VCNC s3 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4 s3 VCNC s4 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5 s4 VCNC s5 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6 s5 VCNC s6 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs7 s6 VCNC s7 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs8 s7 VCNC s8 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs9 s8 VCNC s9 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs10 s9 VCNC s10 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs11 s10 VCNC s11 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs12 s11 VCNC s12 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs13 s12 VCNC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vcpc: 2.5 na out of a 13-segment pfet diode
xn41 n41 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit in five segments: 2.5 na
xn42 n42 IREF n41 VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn43 n43 IREF n42 VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn44 n44 IREF n43 VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn45 VCPC IREF n44 VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xq1 q1 VCPC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ segment: its density puts vcpc 0.1 v under vcp
xq2 q2 VCPC q1 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq3 q3 VCPC q2 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq4 q4 VCPC q3 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq5 q5 VCPC q4 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq6 q6 VCPC q5 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq7 q7 VCPC q6 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq8 q8 VCPC q7 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq9 q9 VCPC q8 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq10 q10 VCPC q9 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq11 q11 VCPC q10 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq12 q12 VCPC q11 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq13 VCPC VCPC q12 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* iin diode: 3.5 na into the iin device scaled 1/10 by segments
xn5a n5 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3.55 l=20 ad=1.0295 as=1.0295 pd=7.68 ps=7.68  $ 0.35 unit in two segments: 3.5 na, trimmed
xn5b n5m IREF n5 VSS sky130_fd_pr__nfet_01v8 w=3.55 l=20 ad=1.0295 as=1.0295 pd=7.68 ps=7.68  $ second segment
xn5c vb VCNC n5m VSS sky130_fd_pr__nfet_01v8 w=3.5 l=10 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ its cascode, same density as the unit cascode
xd1 d1 vb VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ segment of xo1: 20 of them = 1/10
xd2 d2 vb d1 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xd3 d3 vb d2 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xd4 d4 vb d3 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xd5 d5 vb d4 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xd6 d6 vb d5 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xd7 d7 vb d6 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xd8 d8 vb d7 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xd9 d9 vb d8 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xd10 d10 vb d9 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xd11 d11 vb d10 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xd12 d12 vb d11 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xd13 d13 vb d12 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xd14 d14 vb d13 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xd15 d15 vb d14 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xd16 d16 vb d15 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xd17 d17 vb d16 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xd18 d18 vb d17 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xd19 d19 vb d18 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xd20 d20 vb d19 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xd21 vb vb d20 VDD sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ replica of xo3 at 1/10
* iin: 35 na, strong inversion, self-cascoded
xo1 o1 vb VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ strong inversion, w*l = 100 in two segments
xo2 o2 vb o1 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ second segment
xo3 IIN vb o2 VDD sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ cascode, s = 64x the main device: xo1-xo2 sit just under vdsat, copied exactly by the diode
* line decoupling, 4 pf mim each on the diode nodes: corner about 10 khz
xcvcn IREF VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45  $ 4 pf: the iref node is the vcn line
xcvcnc VCNC VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45  $ 4 pf
xcvcp VCP VDD sky130_fd_pr__cap_mim_m3_1 w=45 l=45  $ 4 pf
xcvcpc VCPC VDD sky130_fd_pr__cap_mim_m3_1 w=45 l=45  $ 4 pf
xcvb vb VDD sky130_fd_pr__cap_mim_m3_1 w=45 l=45  $ 4 pf
* wire load: 2 ff + 1 ff a pin, 20 ff on a bias line that leaves
ccw_IIN IIN VSS 20f
ccw_IREF IREF VSS 19f
ccw_VCNC VCNC VSS 20f
ccw_VCP VCP VSS 20f
ccw_VCPC VCPC VSS 20f
ccw_d1 d1 VSS 4f
ccw_d10 d10 VSS 4f
ccw_d11 d11 VSS 4f
ccw_d12 d12 VSS 4f
ccw_d13 d13 VSS 4f
ccw_d14 d14 VSS 4f
ccw_d15 d15 VSS 4f
ccw_d16 d16 VSS 4f
ccw_d17 d17 VSS 4f
ccw_d18 d18 VSS 4f
ccw_d19 d19 VSS 4f
ccw_d2 d2 VSS 4f
ccw_d20 d20 VSS 4f
ccw_d3 d3 VSS 4f
ccw_d4 d4 VSS 4f
ccw_d5 d5 VSS 4f
ccw_d6 d6 VSS 4f
ccw_d7 d7 VSS 4f
ccw_d8 d8 VSS 4f
ccw_d9 d9 VSS 4f
ccw_n1 n1 VSS 4f
ccw_n2 n2 VSS 4f
ccw_n2m n2m VSS 4f
ccw_n41 n41 VSS 4f
ccw_n42 n42 VSS 4f
ccw_n43 n43 VSS 4f
ccw_n44 n44 VSS 4f
ccw_n5 n5 VSS 4f
ccw_n5m n5m VSS 4f
ccw_o1 o1 VSS 4f
ccw_o2 o2 VSS 4f
ccw_p2 p2 VSS 4f
ccw_p2m p2m VSS 4f
ccw_p31 p31 VSS 4f
ccw_p32 p32 VSS 4f
ccw_p33 p33 VSS 4f
ccw_p34 p34 VSS 4f
ccw_q1 q1 VSS 4f
ccw_q10 q10 VSS 4f
ccw_q11 q11 VSS 4f
ccw_q12 q12 VSS 4f
ccw_q2 q2 VSS 4f
ccw_q3 q3 VSS 4f
ccw_q4 q4 VSS 4f
ccw_q5 q5 VSS 4f
ccw_q6 q6 VSS 4f
ccw_q7 q7 VSS 4f
ccw_q8 q8 VSS 4f
ccw_q9 q9 VSS 4f
ccw_s1 s1 VSS 4f
ccw_s10 s10 VSS 4f
ccw_s11 s11 VSS 4f
ccw_s12 s12 VSS 4f
ccw_s2 s2 VSS 4f
ccw_s3 s3 VSS 4f
ccw_s4 s4 VSS 4f
ccw_s5 s5 VSS 4f
ccw_s6 s6 VSS 4f
ccw_s7 s7 VSS 4f
ccw_s8 s8 VSS 4f
ccw_s9 s9 VSS 4f
ccw_vb vb VSS 9f
ccw_vb_r vb VSS 31f
ccw_vcnc_r VCNC VSS 26f
ccw_vcp_r VCP VSS 17f
ccw_vcpc_r VCPC VSS 24f
.ends bias_mirror
