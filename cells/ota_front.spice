.subckt ota_front VDD VSS VINP VINN G0 G1 G2 G3 VCP OUT
* tail: gain+1 unit legs at vcp
xt0 tail VCP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit leg, always on
xt1 tl0 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit leg of g0
xsw0 tl0 gb0 tail VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switch: a few mv at 80 na
xt2 tl1 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit leg of g1
xt3 tl1 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsw1 tl1 gb1 tail VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switch: a few mv at 80 na
xt4 tl2 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit leg of g2
xt5 tl2 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xt6 tl2 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xt7 tl2 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsw2 tl2 gb2 tail VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switch: a few mv at 80 na
xt8 tl3 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit leg of g3
xt9 tl3 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xt10 tl3 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xt11 tl3 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xt12 tl3 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xt13 tl3 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xt14 tl3 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xt15 tl3 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsw3 tl3 gb3 tail VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switch: a few mv at 80 na
* g inverters, long channel for low leakage
xip0 gb0 G0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ min w, l = 2 against leakage
xin0 gb0 G0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ min w, l = 2 against leakage
xip1 gb1 G1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin1 gb1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip2 gb2 G2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin2 gb2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip3 gb3 G3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin3 gb3 G3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input pair, weak inversion
xp1 x VINP tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29.0 as=29.0 pd=200.58 ps=200.58  $ w/l = 100: weak inversion, n = 1.5, w*l = 100; well on the tail for headroom
xp2 OUT VINN tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29.0 as=29.0 pd=200.58 ps=200.58  $ matched to xp1, same well
* nfet mirror in moderate inversion: w/l 1/20 keeps vdsat near 0.16 V for the ff_hot trough
xma1 x x ma1 VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ three in series a side, w*l 180
xma2 ma1 x ma2 VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xma3 ma2 x VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb1 OUT x mb1 VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ output side, same stack
xmb2 mb1 x mb2 VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb3 mb2 x VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
* wire load: 2 ff + 1 ff a pin, 20 ff on a bias line that leaves
ccw_G0 G0 VSS 4f
ccw_G1 G1 VSS 4f
ccw_G2 G2 VSS 4f
ccw_G3 G3 VSS 4f
ccw_OUT OUT VSS 20f
ccw_VCP VCP VSS 20f
ccw_VINN VINN VSS 3f
ccw_VINP VINP VSS 3f
ccw_gb0 gb0 VSS 5f
ccw_gb1 gb1 VSS 5f
ccw_gb2 gb2 VSS 5f
ccw_gb3 gb3 VSS 5f
ccw_tail tail VSS 11f
ccw_tl0 tl0 VSS 4f
ccw_tl1 tl1 VSS 5f
ccw_tl2 tl2 VSS 7f
ccw_tl3 tl3 VSS 11f
ccw_x x VSS 10f
ccw_ma1 ma1 VSS 4f
ccw_ma2 ma2 VSS 4f
ccw_mb1 mb1 VSS 4f
ccw_mb2 mb2 VSS 4f
.ends ota_front
