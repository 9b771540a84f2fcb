.subckt fwr VDD VSS VCN VCNC VCP VCPC IN OUT ZERO_A ZERO_B
* zero servo loop: ZERO_A is the driving side (integrator), ZERO_B the trim gate
* in: cascoded fixed pfet plus servo trim; a class-ab common-gate pair takes the difference
xpfix PF VCP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 units: about 82% of i0, the servo trims the rest
xptrim PF ZERO_B VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ servo trim, about 6 na
xpcas IN VCPC PF VDD sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, 4 units of w 5 l 5 as the vcpc line asks
xna1 DA VBN NA2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ common gate, three in series: w/l 1/60 sets 0.5 pa standing
xna2 NA2 VBN NA1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series
xna NA1 VBN IN VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series, at in
xpa PA1 VBP IN VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ common gate, three in series: w/l 1/60 sets 0.5 pa standing
xpa2 PA2 VBP PA1 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series
xpa3 DB VBP PA2 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series
* class-ab replica: standing current about 0.6 pA a side
xrsrc1 RS VCP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series: about 2.5 na into the replica (narrow pfets run strong)
xrsrc2 RS2 VCP RS VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series
xrsrc3 VBN VCP RS2 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series
xrn VBN VBN R VSS sky130_fd_pr__nfet_01v8 w=200 l=1 ad=58.0 as=58.0 pd=400.58 ps=400.58 $ w/l 200 against 1/60 of the xna stack
xrd1 R1 R VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stacked diode, l 80 in all
xrd2 R2 R R1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stacked diode
xrd3 R3 R R2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stacked diode
xrd4 R R R3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds in about 0.9 v below vdd
xrp VBP VBP R VDD sky130_fd_pr__pfet_01v8 w=400 l=1 ad=116.0 as=116.0 pd=800.58 ps=800.58 $ w/l 400 at 0.8 na against 1/60 of the xpa stack
xrsnk VBP VCN RK VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series: about 0.8 na out of the replica
xrsnk2 RK VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series
xrsnkd R VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 2.5 na more through the stacked diode
* negative half: xna current; small mirrors so the diodes follow pa
xpda DA DA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l 4 against the copy's dibl floor at idle; gate still small
xpdao OUT DA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy to out
xpdas DN DA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1/4 copy to the servo (narrow runs strong): sets the zero
xndn DN DN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ servo sink diode, long against dibl
xndns ZERO_A DN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls the trim gate down
* positive half: xpa current
xndb DB DB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l 16 against dibl of the copy: its idle floor at 70 c
xndbo DC DB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy for the flip
xpdc DC DC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ flip diode, l 4 as xpda
xpdco OUT DC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy to out
xpdcs ZERO_A DC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1/4 copy to the servo, as xpdas
xlkp ZERO_A VDD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ leakage balance: off, its junction offsets the servo sinks' leakage at 70 c
* start-up clamp: while the trim replica is under the threshold sink, pull the servo node down
xprep KC ZERO_B VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ trim replica
xnrp1 KC VCN KR1 VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ threshold sink, eight units in series: about 1.3 na
xnrp2 KR1 VCN KR2 VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ series
xnrp3 KR2 VCN KR3 VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ series
xnrp4 KR3 VCN KR4 VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ series
xnrp5 KR4 VCN KR5 VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ series
xnrp6 KR5 VCN KR6 VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ series
xnrp7 KR6 VCN KR7 VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ series
xnrp8 KR7 VCN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ series
xpkh KH KC VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ inverter: kh high while the trim is under threshold
xnkh KH VCN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ inverter load, one unit, draws only while the clamp is on
xncs1 ZERO_A KH CS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp switch, three in series: least leakage when off
xncs2 CS KH CS2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series
xncs3 CS2 KH CL VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series
xncl CL VCN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ clamp current, two units: the node leaves vdd in about 0.4 ms
* servo capacitor, 6 units 25x25 um (7.5 pF): zero well below the band
xcs0 ZERO_A VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcs1 ZERO_A VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcs2 ZERO_A VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcs3 ZERO_A VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcs4 ZERO_A VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcs5 ZERO_A VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* wire load: 2 fF + 1 fF per pin
cw_IN IN VSS 5f
cw_NA1 NA1 VSS 4f
cw_NA2 NA2 VSS 4f
cw_PA1 PA1 VSS 4f
cw_PA2 PA2 VSS 4f
cw_PF PF VSS 5f
cw_OUT OUT VSS 4f
cw_VBN VBN VSS 5f
cw_VBP VBP VSS 5f
cw_R R VSS 7f
cw_RS RS VSS 4f
cw_RS2 RS2 VSS 4f
cw_RK RK VSS 4f
cw_R1 R1 VSS 4f
cw_R2 R2 VSS 4f
cw_R3 R3 VSS 4f
cw_DA DA VSS 7f
cw_DB DB VSS 5f
cw_DC DC VSS 6f
cw_DN DN VSS 5f
cw_ZERO_A ZERO_A VSS 13f
cw_ZERO_B ZERO_B VSS 4f
cw_KC KC VSS 5f
cw_CL CL VSS 4f
cw_CS CS VSS 4f
cw_CS2 CS2 VSS 4f
cw_KH KH VSS 7f
cw_KR1 KR1 VSS 4f
cw_KR2 KR2 VSS 4f
cw_KR3 KR3 VSS 4f
cw_KR4 KR4 VSS 4f
cw_KR5 KR5 VSS 4f
cw_KR6 KR6 VSS 4f
cw_KR7 KR7 VSS 4f

.ends fwr
