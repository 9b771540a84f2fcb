* bench reference: ideal ptat core, real pfet cascode output stage
.subckt ptat_ref VDD IOUT
* ptat core, 10 nA at 27 C
biref pg 0 i=10n*(temper+273.15)/300.15
bicas pc 0 i=10n*(temper+273.15)/300.15

* low-voltage cascode mirror, weak inversion for low vsg
xm1 x1 pg VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1c pg pc x1 VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2 x2 pg VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2c IOUT pc x2 VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* narrow diode puts the cascode gate about 0.2 V below pg, so xm1 and xm2 stay saturated
xm3 pc pc VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends ptat_ref
