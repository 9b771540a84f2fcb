.subckt bpf_core VDD VSS VCN VCNC VCP VCPC IN OUT V1 V2 VTH LS1_A LS1_B LS2_A LS2_B
* log-domain devices in own p-wells (deep n-well at VDD), body to source, unless body is VSS
* local pfet gate line from the vcn unit: the core's pfet sources do not wait for the shared vcp line
xmpl VCPL VCPL VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ unit pfet diode: vcpl sources iref per unit
xmnlc VCPL VCNC NPL VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ cascode: unit drain as in the iref diode
xmnl NPL VCN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ unit: 10 nA from the vcn line, vcpl starts at vss and pulls up hard
* input compressor and level shift, all nfets: in tracks v1c, the shift tracks mf1 and ma1
xmi IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58   $ input diode: long against dibl, body as mo, in 0.42 V at 35 nA
xmsa GA1 GA1 NSA NSA sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ shift: replica of mf1 at 10 nA, cancels mr1
xmsb NSA NSA IN IN sky130_fd_pr__nfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58   $ shift: ma1 at 10 nA, 1.1 x 10*2.85/2.5: ia1 = 0.8 iin, thd under 0.8% at ff_hot
xmsp GA1 VCPL VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ unit: 10 nA down the shift, uncascoded for headroom
xmsn IN VCNC NSN VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ cascode of the shift return
xmsns NSN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ unit: takes the shift's 10 nA back out of in
* integrator 1: e+ input, e+ bias, e- coupling, damping sink
xma1 VDD GA1 V1 V1 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ i0*u/x1, wide for low vgs
xmb1 VDD VB1 V1 V1 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ i0/q bias term, 2.5x mrb
xmc1 V1 GC1 V1C V1C sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ i0*x2/x1, matches ma2
xmq V1 VCNC NQ VSS sky130_fd_pr__nfet_01v8 w=12.5 l=5 ad=3.625 as=3.625 pd=25.58 ps=25.58   $ cascode of damping sink
xmqs0 NQ VCN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ unit: 2.5 units give i0/q = 25 nA, q 1.4
xmqs1 NQ VCN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ unit: 2.5 units give i0/q = 25 nA, q 1.4
xmqsh NQ VCN NQH VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ half unit as series pair
xmqshs NQH VCN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ half unit as series pair
* copy of v1 (flipped follower, loop ls1: a drives, b senses)
xmf1 LS1_A V1 V1C V1C sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ three of mr1 at 30 nA: v1 0.53 V above v1c, faster ls1, less noise
xmf1b LS1_A V1 V1C V1C sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ second copy, repeated for the narrow-width match
xmf1c LS1_A V1 V1C V1C sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ third copy
xms1 V1C LS1_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ narrow: its gate sits 0.28 V above v1c, mf1 saturated
xmp1 NP1 VCPL VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ unit: three give 30 nA, three replicas
xmp1b NP1 VCPL VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ second unit
xmp1d NP1 VCPL VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ third unit
xmp1c LS1_A VCPL NP1 VDD sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58   $ self-cascode on vcpl, 40x the w/l of mp1: np1 about 0.15 V under vdd, high gain at ls1
xcc1 LS1_A VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13   $ 340 fF: ls1 dominant pole, 50 deg at every corner
* output: x1 expanded from v1c
xmoc OUT VCNC NO VSS sky130_fd_pr__nfet_01v8 w=17.5 l=5 ad=5.075 as=5.075 pd=35.58 ps=35.58   $ cascode: mo drain fixed, no drain modulation
xmo NO V1C VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ same as the state devices: same slope n
* integrator 2: e+ from x1, e- from bias
xma2 VDD V1 V2 V2 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ i0*x1/x2, wide: lifts v2
xmc2 V2 VB2 V2C V2C sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ i0*i0/x2, matches ma2
* copy of v2 (loop ls2)
xmf2 LS2_A V2 V2C V2C sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ v2c = v2 - 0.33 V: room for ms2
xms2 V2C LS2_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ sink of the copy
xmp2 NP2 VCPL NS2 VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ unit pair in series: 5 nA
xmp2s NS2 VCPL VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ unit pair in series: 5 nA
xmp2c LS2_A VCPL NP2 VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ self-cascode on vcpl, 40x the pair: high gain at ls2
xcc2 LS2_A VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9   $ 160 fF: ls2 dominant pole, 50 deg at every corner
* gate of mc1: v2c plus two diode drops
xmd2a ND2 ND2 V2C V2C sky130_fd_pr__nfet_01v8 w=125 l=4 ad=36.25 as=36.25 pd=250.58 ps=250.58   $ diode at 5 nA, 0.26 V
xmd2b GC1 GC1 ND2 ND2 sky130_fd_pr__nfet_01v8 w=125 l=4 ad=36.25 as=36.25 pd=250.58 ps=250.58   $ diode at 5 nA, 0.26 V: gc1 - v1c = vgs(mc1)
xmp3 NP3 VCPL NS3 VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ unit pair in series: 5 nA
xmp3s NS3 VCPL VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ unit pair in series: 5 nA
xmp3c GC1 VCPL NP3 VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ self-cascode on vcpl, 40x the pair
* bias branch: replica of mo and mf1 gives vth (quiescent v1), then vb1; follower replica of mf2 gives vb2
xmr0 NR0 NR0 VSS VSS sky130_fd_pr__nfet_01v8 w=11.4 l=4 ad=3.306 as=3.306 pd=23.38 ps=23.38   $ mo / 3.5 at 10 nA: out 35 nA
xmr1 VTH VTH NR0 NR0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ replica of mf1: vth = quiescent v1
xmrb VB1 VB1 VTH VTH sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ mb1 / 2.5 at 10 nA
xmp4 NP4 VCPL VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ unit: 10 nA, as the replica
xmp4c VB1 VCPL NP4 VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ self-cascode on vcpl, 40x the w/l of mp4
xmr2 VDD VTH VB2 VB2 sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ replica of mf2: vb2 = v1 - vgs(mf2)
xmr2s VB2 VCN NR2 VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ unit pair in series: 5 nA
xmr2ss NR2 VCN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ unit pair in series: 5 nA
* state capacitors: unit mim 30 um x 30 um, pin c0 on the state node, c1 on VSS
xc1_0 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit of c1
xc1_1 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_2 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_3 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_4 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_5 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_6 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_7 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_8 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_9 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_10 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_11 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_12 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_13 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_14 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_15 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_16 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_17 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_18 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_19 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_20 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_21 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_22 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_23 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_24 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_25 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_26 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_27 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_28 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_29 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_30 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_31 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_32 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_33 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_34 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_35 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_36 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_37 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_38 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_39 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_40 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_41 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_42 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_43 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_44 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_45 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_46 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_47 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_48 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_49 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_50 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_51 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_52 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_53 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_54 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_55 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_56 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_57 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_58 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_59 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_60 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_61 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_62 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_63 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_64 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_65 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_66 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_67 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_68 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_69 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_70 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_71 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_72 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_73 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_74 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_0 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit of c2
xc2_1 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_2 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_3 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_4 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_5 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_6 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_7 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_8 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_9 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_10 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_11 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_12 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_13 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_14 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_15 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_16 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_17 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_18 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_19 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_20 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_21 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_22 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_23 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_24 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_25 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_26 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_27 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_28 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_29 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_30 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_31 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_32 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_33 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_34 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_35 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_36 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_37 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_38 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_39 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_40 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_41 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_42 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_43 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_44 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_45 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_46 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_47 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_48 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_49 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_50 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_51 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_52 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_53 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_54 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_55 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_56 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_57 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_58 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_59 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_60 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_61 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_62 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_63 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_64 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_65 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_66 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_67 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_68 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_69 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_70 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_71 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_72 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_73 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_74 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* well junctions (anode p-well, cathode deep n-well at VDD)
xdw_v1 V1 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=602e-12 perim=200e-6   $ ma1, mb1, si units
xdw_v1c V1C VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=577e-12 perim=262e-6   $ mc1, three mf1, si units
xdw_v2 V2 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=301e-12 perim=100e-6   $ ma2, si units
xdw_v2c V2C VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=1358e-12 perim=430e-6   $ mc2, mf2, md2a, si units
xdw_nd2 ND2 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=896e-12 perim=270e-6   $ md2b, si units
xdw_nsa NSA VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=92e-12 perim=54e-6   $ msa, si units
xdw_in IN VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=371e-12 perim=120e-6   $ msb, si units
xdw_nr0 NR0 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=92e-12 perim=54e-6   $ mr1, si units
xdw_vth VTH VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=133e-12 perim=52e-6   $ mrb, si units
xdw_vb2 VB2 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=161e-12 perim=60e-6   $ mr2, si units
* wire loads: 2 fF plus 1 fF a pin; 20 fF on a line that leaves the leaf
cw_ga1 GA1 VSS 6f
cw_gc1 GC1 VSS 6f
cw_in IN VSS 20f
cw_ls1_a LS1_A VSS 20f
cw_ls1_b LS1_B VSS 20f
cw_ls2_a LS2_A VSS 20f
cw_ls2_b LS2_B VSS 20f
cw_nd2 ND2 VSS 6f
cw_nsa NSA VSS 6f
cw_nsn NSN VSS 4f
cw_no NO VSS 4f
cw_np1 NP1 VSS 6f
cw_np2 NP2 VSS 4f
cw_np3 NP3 VSS 4f
cw_np4 NP4 VSS 4f
cw_nq NQ VSS 6f
cw_nqh NQH VSS 4f
cw_nr0 NR0 VSS 6f
cw_nr2 NR2 VSS 4f
cw_ns2 NS2 VSS 4f
cw_ns3 NS3 VSS 4f
cw_out OUT VSS 20f
cw_v1 V1 VSS 20f
cw_v1c V1C VSS 12f
cw_v2 V2 VSS 20f
cw_v2c V2C VSS 9f
cw_vb1 VB1 VSS 6f
cw_vb2 VB2 VSS 6f
cw_vcn VCN VSS 20f
cw_vcnc VCNC VSS 20f
* vcp and vcpc are kept as ports for the channel; the core runs on its own vcpl
cw_vcp VCP VSS 20f
cw_vcpl VCPL VSS 18f
cw_npl NPL VSS 4f
cw_vcpc VCPC VSS 20f
cw_vth VTH VSS 20f
.ends bpf_core
