.subckt fwr VDD VSS VCN VCNC VCP VCPC IN OUT ZERO_A ZERO_B
* class-a input and nine identical cells: eight into x, the ninth into zero_a
xpi0 IN IN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ input diode, eight units: w*l = 100 each, in 0.63 V at ss_cold
xpi1 IN IN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpi2 IN IN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpi3 IN IN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpi4 IN IN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpi5 IN IN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpi6 IN IN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpi7 IN IN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc0 K0 IN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ copy unit, one of nine identical cells
xpk0 X PKC K0 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cell cascode, small drain at x
xnf0_0 Z0 VCN NF0_1 VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ fixed zero, two units in series: 0.69 to 0.73 of the copy at every corner
xnf0_1 NF0_1 VCN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnt0 Z0 TN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ trim copy, one unit at the trim diode: the rest of the copy, 0.27 to 0.31
xnk0 X ZC Z0 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ zero cascode, small drain at x
xpc1 K1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpk1 X PKC K1 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnf1_0 Z1 VCN NF1_1 VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnf1_1 NF1_1 VCN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnt1 Z1 TN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnk1 X ZC Z1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc2 K2 IN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpk2 X PKC K2 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnf2_0 Z2 VCN NF2_1 VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnf2_1 NF2_1 VCN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnt2 Z2 TN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnk2 X ZC Z2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc3 K3 IN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpk3 X PKC K3 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnf3_0 Z3 VCN NF3_1 VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnf3_1 NF3_1 VCN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnt3 Z3 TN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnk3 X ZC Z3 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc4 K4 IN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpk4 X PKC K4 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnf4_0 Z4 VCN NF4_1 VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnf4_1 NF4_1 VCN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnt4 Z4 TN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnk4 X ZC Z4 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc5 K5 IN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpk5 X PKC K5 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnf5_0 Z5 VCN NF5_1 VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnf5_1 NF5_1 VCN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnt5 Z5 TN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnk5 X ZC Z5 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc6 K6 IN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpk6 X PKC K6 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnf6_0 Z6 VCN NF6_1 VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnf6_1 NF6_1 VCN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnt6 Z6 TN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnk6 X ZC Z6 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc7 K7 IN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpk7 X PKC K7 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnf7_0 Z7 VCN NF7_1 VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnf7_1 NF7_1 VCN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnt7 Z7 TN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnk7 X ZC Z7 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc8 K8 IN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ ninth cell: the class-a replica the servo balances
xpk8 ZERO_A PKC K8 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnf8_0 Z8 VCN NF8_1 VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnf8_1 NF8_1 VCN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnt8 Z8 TN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnk8 ZERO_A ZC Z8 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* copy cascode gate
xpf VDD IN PKC VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ follower: pkc = in - 0.25 V, copies at vsd 0.35 V, past the saturation knee
xpft0 PKC VCN PFT1 VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ follower tail, ten segments
xpft1 PFT1 VCN PFT2 VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpft2 PFT2 VCN PFT3 VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpft3 PFT3 VCN PFT4 VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpft4 PFT4 VCN PFT5 VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpft5 PFT5 VCN PFT6 VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpft6 PFT6 VCN PFT7 VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpft7 PFT7 VCN PFT8 VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpft8 PFT8 VCN PFT9 VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpft9 PFT9 VCN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* zero cascode gate
xzs0 ZC VCP ZS1 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ replica current, ten narrow segments
xzs1 ZS1 VCP ZS2 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzs2 ZS2 VCP ZS3 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzs3 ZS3 VCP ZS4 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzs4 ZS4 VCP ZS5 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzs5 ZS5 VCP ZS6 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzs6 ZS6 VCP ZS7 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzs7 ZS7 VCP ZS8 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzs8 ZS8 VCP ZS9 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzs9 ZS9 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzr0 ZC ZC ZR1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ replica of xnk at the cell's density
xzr1 ZR1 ZC ZR VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzd ZR ZR VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ sets z near 0.3 V: fixed stacks saturated
* trim pair
xts0 TT VCN TS1 VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ pair tail, one unit in five segments: 0.54 to 0.58 of the copy, so the servo balances copies 27% under to 23% over their nominal current
xts1 TS1 VCN TS2 VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xts2 TS2 VCN TS3 VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xts3 TS3 VCN TS4 VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xts4 TS4 VCN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtp0 TD ZERO_B TP1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pair, four segments a side: linear range 0.19 V
xtp1 TP1 ZERO_B TP2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp2 TP2 ZERO_B TP3 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp3 TP3 ZERO_B TT VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtr0 TRD BM TR1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reference side at bm, the idle level of x
xtr1 TR1 BM TR2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtr2 TR2 BM TR3 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtr3 TR3 BM TT VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtd TD TD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ s-side current flipped into tn
xtf TN TD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntd TN TN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ trim diode, matches the trim copies
xtrd TRD TRD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reference-side diode for the boost detector
* slew boost
* once one side of the pair is starved, a pfet switch drives zero_a back into the pair's range
xbur0 BU VCN BUR1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ detector threshold, twenty narrow segments
xbur1 BUR1 VCN BUR2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbur2 BUR2 VCN BUR3 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbur3 BUR3 VCN BUR4 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbur4 BUR4 VCN BUR5 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbur5 BUR5 VCN BUR6 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbur6 BUR6 VCN BUR7 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbur7 BUR7 VCN BUR8 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbur8 BUR8 VCN BUR9 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbur9 BUR9 VCN BUR10 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbur10 BUR10 VCN BUR11 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbur11 BUR11 VCN BUR12 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbur12 BUR12 VCN BUR13 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbur13 BUR13 VCN BUR14 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbur14 BUR14 VCN BUR15 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbur15 BUR15 VCN BUR16 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbur16 BUR16 VCN BUR17 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbur17 BUR17 VCN BUR18 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbur18 BUR18 VCN BUR19 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbur19 BUR19 VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuc BU TD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbu ZERO_A BU VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pulls zero_a up while the pair's s side is starved
xbdr0 BD VCN BDR1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbdr1 BDR1 VCN BDR2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbdr2 BDR2 VCN BDR3 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbdr3 BDR3 VCN BDR4 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbdr4 BDR4 VCN BDR5 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbdr5 BDR5 VCN BDR6 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbdr6 BDR6 VCN BDR7 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbdr7 BDR7 VCN BDR8 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbdr8 BDR8 VCN BDR9 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbdr9 BDR9 VCN BDR10 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbdr10 BDR10 VCN BDR11 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbdr11 BDR11 VCN BDR12 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbdr12 BDR12 VCN BDR13 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbdr13 BDR13 VCN BDR14 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbdr14 BDR14 VCN BDR15 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbdr15 BDR15 VCN BDR16 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbdr16 BDR16 VCN BDR17 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbdr17 BDR17 VCN BDR18 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbdr18 BDR18 VCN BDR19 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbdr19 BDR19 VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbdc BD TRD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbd VSS BD ZERO_A VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pulls zero_a down while the reference side is starved
* class-ab split
xmn DN VBN X VSS sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cg, sources the negative half
xmp DPT VSS X VDD sky130_fd_pr__pfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cg, gate at vss: sinks the positive half
* standing current
xbs0 VBN VCP BS1 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ ib, ten narrow segments
xbs1 BS1 VCP BS2 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbs2 BS2 VCP BS3 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbs3 BS3 VCP BS4 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbs4 BS4 VCP BS5 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbs5 BS5 VCP BS6 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbs6 BS6 VCP BS7 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbs7 BS7 VCP BS8 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbs8 BS8 VCP BS9 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbs9 BS9 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn VBN VBN BM VSS sky130_fd_pr__nfet_01v8 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58  $ replica of xmn, 1600x its w/l: is = ib/1600
xbp VSS VSS BM VDD sky130_fd_pr__pfet_01v8 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58  $ replica of xmp, same ratio: x idles at bm
* negative half
xdn DN DN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ negative-half diode, l 20 against drain modulation
xon OUT DN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ negative half to out
* positive half, flipped
* dpt over dp holds the copy's drain at dp, so the copy is exact at pA, where dp sits near vss at ff_hot
xdt DPT DPT DP VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stacked diode: gate of the copy's cascode
xdp DP DP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ positive-half diode, wide for low vgs at 25 nA
xfp FC DP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copy, drain held at dp by xfc
xfc DF DPT FC VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cascode, long: little leakage from df at 70 C
xdf DF DF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ flip diode
xof OUT DF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ positive half to out
* zero_a off either rail
xcd0 CDM CDM ZERO_A VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ two pfet diodes: off below 0.9 V
xcd1 VSS VSS CDM VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcu VDD VCNC ZERO_A VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ follower of vcnc: lifts zero_a off vss, off near bm
* bias line load
xcv VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 w=90 l=20 ad=26.1 as=26.1 pd=180.58 ps=180.58  $ gate as capacitor, 1800 um2: keeps the rectifier's gate area on vcn at 3400 um2, which filters the line's noise
* servo capacitor
xcs0 ZERO_A VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40  $ three units: crossover 235 to 290 Hz, for a zero that follows the core's settling
xcs1 ZERO_A VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcs2 ZERO_A VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* wire load: 2 fF + 1 fF per pin
cw_BD BD VSS 5f
cw_BDR1 BDR1 VSS 4f
cw_BDR10 BDR10 VSS 4f
cw_BDR11 BDR11 VSS 4f
cw_BDR12 BDR12 VSS 4f
cw_BDR13 BDR13 VSS 4f
cw_BDR14 BDR14 VSS 4f
cw_BDR15 BDR15 VSS 4f
cw_BDR16 BDR16 VSS 4f
cw_BDR17 BDR17 VSS 4f
cw_BDR18 BDR18 VSS 4f
cw_BDR19 BDR19 VSS 4f
cw_BDR2 BDR2 VSS 4f
cw_BDR3 BDR3 VSS 4f
cw_BDR4 BDR4 VSS 4f
cw_BDR5 BDR5 VSS 4f
cw_BDR6 BDR6 VSS 4f
cw_BDR7 BDR7 VSS 4f
cw_BDR8 BDR8 VSS 4f
cw_BDR9 BDR9 VSS 4f
cw_BM BM VSS 8f
cw_BS1 BS1 VSS 4f
cw_BS2 BS2 VSS 4f
cw_BS3 BS3 VSS 4f
cw_BS4 BS4 VSS 4f
cw_BS5 BS5 VSS 4f
cw_BS6 BS6 VSS 4f
cw_BS7 BS7 VSS 4f
cw_BS8 BS8 VSS 4f
cw_BS9 BS9 VSS 4f
cw_BU BU VSS 5f
cw_BUR1 BUR1 VSS 4f
cw_BUR10 BUR10 VSS 4f
cw_BUR11 BUR11 VSS 4f
cw_BUR12 BUR12 VSS 4f
cw_BUR13 BUR13 VSS 4f
cw_BUR14 BUR14 VSS 4f
cw_BUR15 BUR15 VSS 4f
cw_BUR16 BUR16 VSS 4f
cw_BUR17 BUR17 VSS 4f
cw_BUR18 BUR18 VSS 4f
cw_BUR19 BUR19 VSS 4f
cw_BUR2 BUR2 VSS 4f
cw_BUR3 BUR3 VSS 4f
cw_BUR4 BUR4 VSS 4f
cw_BUR5 BUR5 VSS 4f
cw_BUR6 BUR6 VSS 4f
cw_BUR7 BUR7 VSS 4f
cw_BUR8 BUR8 VSS 4f
cw_BUR9 BUR9 VSS 4f
cw_CDM CDM VSS 5f
cw_DF DF VSS 6f
cw_DN DN VSS 6f
cw_DP DP VSS 6f
cw_DPT DPT VSS 6f
cw_FC FC VSS 4f
cw_IN IN VSS 28f
cw_K0 K0 VSS 4f
cw_K1 K1 VSS 4f
cw_K2 K2 VSS 4f
cw_K3 K3 VSS 4f
cw_K4 K4 VSS 4f
cw_K5 K5 VSS 4f
cw_K6 K6 VSS 4f
cw_K7 K7 VSS 4f
cw_K8 K8 VSS 4f
cw_NF0_1 NF0_1 VSS 4f
cw_NF1_1 NF1_1 VSS 4f
cw_NF2_1 NF2_1 VSS 4f
cw_NF3_1 NF3_1 VSS 4f
cw_NF4_1 NF4_1 VSS 4f
cw_NF5_1 NF5_1 VSS 4f
cw_NF6_1 NF6_1 VSS 4f
cw_NF7_1 NF7_1 VSS 4f
cw_NF8_1 NF8_1 VSS 4f
cw_OUT OUT VSS 4f
cw_PFT1 PFT1 VSS 4f
cw_PFT2 PFT2 VSS 4f
cw_PFT3 PFT3 VSS 4f
cw_PFT4 PFT4 VSS 4f
cw_PFT5 PFT5 VSS 4f
cw_PFT6 PFT6 VSS 4f
cw_PFT7 PFT7 VSS 4f
cw_PFT8 PFT8 VSS 4f
cw_PFT9 PFT9 VSS 4f
cw_PKC PKC VSS 13f
cw_TD TD VSS 7f
cw_TN TN VSS 14f
cw_TP1 TP1 VSS 4f
cw_TP2 TP2 VSS 4f
cw_TP3 TP3 VSS 4f
cw_TR1 TR1 VSS 4f
cw_TR2 TR2 VSS 4f
cw_TR3 TR3 VSS 4f
cw_TRD TRD VSS 6f
cw_TS1 TS1 VSS 4f
cw_TS2 TS2 VSS 4f
cw_TS3 TS3 VSS 4f
cw_TS4 TS4 VSS 4f
cw_TT TT VSS 5f
cw_VBN VBN VSS 6f
cw_VCN VCN VSS 76f
cw_VCNC VCNC VSS 3f
cw_VCP VCP VSS 22f
cw_X X VSS 20f
cw_Z0 Z0 VSS 5f
cw_Z1 Z1 VSS 5f
cw_Z2 Z2 VSS 5f
cw_Z3 Z3 VSS 5f
cw_Z4 Z4 VSS 5f
cw_Z5 Z5 VSS 5f
cw_Z6 Z6 VSS 5f
cw_Z7 Z7 VSS 5f
cw_Z8 Z8 VSS 5f
cw_ZC ZC VSS 15f
cw_ZERO_A ZERO_A VSS 11f
cw_ZERO_B ZERO_B VSS 6f
cw_ZR ZR VSS 5f
cw_ZR1 ZR1 VSS 4f
cw_ZS1 ZS1 VSS 4f
cw_ZS2 ZS2 VSS 4f
cw_ZS3 ZS3 VSS 4f
cw_ZS4 ZS4 VSS 4f
cw_ZS5 ZS5 VSS 4f
cw_ZS6 ZS6 VSS 4f
cw_ZS7 ZS7 VSS 4f
cw_ZS8 ZS8 VSS 4f
cw_ZS9 ZS9 VSS 4f
.ends fwr
