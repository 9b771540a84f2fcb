.subckt lpf_smooth VDD VSS VCN VCNC VCP VCPC IN OUT
* log-domain pair: i2/i3 = iin/iout, c dvc/dt = i2 - i3, tau = 2 ut c/(kappa itau)
xm1 IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input diode, w/l 0.25, small gate for pa
xm4 D4 VC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output, matches xm1
xm2 D2 IN X VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ w/l 20: ratio 80 lifts x off the rail
xm3 D3 VC X VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xm2
* tail itau 1 na: five units of w 2.5 in series
xt1 X VCN T1 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ series stack, l 100 in all
xt2 T1 VCN T2 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ series stack
xt3 T2 VCN T3 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ series stack
xt4 T3 VCN T4 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ series stack
xt5 T4 VCN VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ series stack
xp2 D2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ l 12 against dibl at the low idle vc; pole still far above fc
xp2m VC D2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ i2 into vc
xp3 D3 D3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ l 12 against dibl at the low idle vc; pole still far above fc
xp3m D3N D3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of i3
xn3 D3N D3N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ flip diode
xn3m VC D3N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ i3 out of vc
xp4 D4 D4 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ output diode, long against dibl
xp4m OUT D4 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ ienv sourced to out
* rail clamp: two stacked diodes, off at the working vc, drain vc fast from vdd
xk1 VC VC K1 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of two: pa at the working vc
xk2 K1 K1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
* state capacitor, 4 units 26x26 um (5.4 pF)
xc0 VC VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc1 VC VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc2 VC VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc3 VC VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
* wire load: 2 fF + 1 fF per pin
cw_IN IN VSS 6f
cw_VC VC VSS 12f
cw_X X VSS 5f
cw_D2 D2 VSS 5f
cw_D3 D3 VSS 5f
cw_D3N D3N VSS 5f
cw_D4 D4 VSS 5f
cw_OUT OUT VSS 3f
cw_T1 T1 VSS 4f
cw_T2 T2 VSS 4f
cw_T3 T3 VSS 4f
cw_T4 T4 VSS 4f
cw_K1 K1 VSS 4f
.ends lpf_smooth
