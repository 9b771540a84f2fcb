* next stage: an nfet_01v8 diode that takes ienv
.subckt env_load IN
xmd IN IN 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends env_load
