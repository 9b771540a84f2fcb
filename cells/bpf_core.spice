.subckt bpf_core VDD VSS VCN VCNC VCP VCPC IN OUT V1 V2 VTH LS1_A LS1_B LS2_A LS2_B
* devices with body to source sit in isolated p-wells; the well junctions are kept out of this leaf
* input compressor and level shift
xmi IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58   $ input diode, long against dibl
xmsp GA1 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ two units down the shift, uncascoded for headroom
xmsp2 GA1 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsa GA1 GA1 NSA NSA sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ replica of mf1 at its unit density
xmsa2 GA1 GA1 NSA NSA sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsb NSA NSA IN IN sky130_fd_pr__nfet_01v8 w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58   $ replica of ma1; its width sets ma1's share of the input
xmsn IN VCNC NSN VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ cascode of the shift return
xmsns NSN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ two units take the shift back out of in
xmsns2 NSN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* integrator 1
xma1 VDD GA1 V1 V1 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ input term, wide for low vgs
xmb1 VDD VB1 V1 V1 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ dc term that carries mc1's share
xmc1 V1 GC1 V1C V1C sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ coupling from x2, matches ma2
xmq V1 VCNC NQ VSS sky130_fd_pr__nfet_01v8 w=12.5 l=5 ad=3.625 as=3.625 pd=25.58 ps=25.58   $ cascode of the damping sink
xmqs0 NQ VCN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ damping: two units and a series pair, 25 nA, q 1.4
xmqs1 NQ VCN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmqsh NQ VCN NQH VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmqshs NQH VCN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* copy of v1, flipped follower (loop ls1: a drives, b senses)
xmf1 LS1_A V1 V1C V1C sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ three units at 30 nA
xmf1b LS1_A V1 V1C V1C sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmf1c LS1_A V1 V1C V1C sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xms1 V1C LS1_B VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ sink of the copy; its vgs keeps mf1 saturated
xmp1 NP1 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ three units
xmp1b NP1 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1d NP1 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1c LS1_A VCPC NP1 VDD sky130_fd_pr__pfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58   $ three unit cascodes
xcc1 LS1_A VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24   $ ls1 dominant pole: 53 to 58 deg over the corners on the extracted core
* output: x1 expanded from v1c
xmoc OUT VCNC NO VSS sky130_fd_pr__nfet_01v8 w=17.5 l=5 ad=5.075 as=5.075 pd=35.58 ps=35.58   $ cascode: mo drain fixed
xmo NO V1C VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ same as the state devices
* integrator 2
xma2 VDD V1 V2 V2 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ x1/x2 term
xmc2 V2 VB2 V2C V2C sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ bias term, matches ma2
* copy of v2 (loop ls2)
xmf2 LS2_A V2 V2C V2C sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ two units, wide to keep v2c up
xms2 V2C LS2_B VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ sink of the copy
xmp2 NP2 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ two units
xmp2b NP2 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2c LS2_A VCPC NP2 VDD sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ two unit cascodes
xcc2 LS2_A VSS sky130_fd_pr__cap_mim_m3_1 w=18 l=18   $ ls2 dominant pole: 57 to 63 deg
* gate of mc1: v2c plus two diode drops at two units
xmp3 NP3 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ two units: at one unit the slower gc1 node added 0.3% thd
xmp3b NP3 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp3c GC1 VCPC NP3 VDD sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ two unit cascodes
xmd2a ND2 ND2 V2C V2C sky130_fd_pr__nfet_01v8 w=138 l=4 ad=40.02 as=40.02 pd=276.58 ps=276.58   $ widths set mc1 against ma2
xmd2b GC1 GC1 ND2 ND2 sky130_fd_pr__nfet_01v8 w=138 l=4 ad=40.02 as=40.02 pd=276.58 ps=276.58
* replica bias: vth is the quiescent v1, vb1 sits one mb1 drop above it, vb2 one mf2 drop below
xmr0 NR0 NR0 VSS VSS sky130_fd_pr__nfet_01v8 w=10.4 l=4 ad=3.016 as=3.016 pd=21.38 ps=21.38   $ replica of mo at one unit; its width sets the output bias
xmr1 VTH VTH NR0 NR0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ replica of mf1
xmrb VB1 VB1 VTH VTH sky130_fd_pr__nfet_01v8 w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58   $ replica of mb1 at one unit
xmp4 VB1 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ one unit, uncascoded for headroom
xmr2 VDD VTH VB2 VB2 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ replica of mf2 at one unit
xmr2s VB2 VCN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ one unit
* the replica nodes are dc only: 18 pF each, ten units, puts the replicas' noise under their own pole
xcf1_0 VB1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf1_1 VB1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf1_2 VB1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf1_3 VB1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf1_4 VB1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf1_5 VB1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf1_6 VB1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf1_7 VB1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf1_8 VB1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf1_9 VB1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf2_0 VB2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf2_1 VB2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf2_2 VB2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf2_3 VB2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf2_4 VB2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf2_5 VB2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf2_6 VB2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf2_7 VB2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf2_8 VB2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf2_9 VB2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* state capacitors: 80 units of 30 um x 30 um each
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
xc1_75 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_76 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_77 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_78 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_79 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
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
xc2_75 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_76 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_77 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_78 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_79 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends bpf_core
