bias_mirror dc: table, unit currents, iin compliance and noise, line noise and transfer
.include benches/lib/ptat_ref.spice
.include cells/bias_mirror.spice
.param vin=0.45
vdd vdd 0 {vdd}
vmref vdd vddr 0
vmdut vdd vddd 0
vmld vdd vddl 0
xref vddr irefo ptat_ref
vmi irefo iref 0
iac 0 iref dc 0 ac 1n
xdut vddd 0 iref vcn vcnc vcp vcpc iin bias_mirror
* iin into the core input node
viin iin nin 0
vnin nin 0 dc {vin} ac 1
hiin nout 0 viin 1
* line loads: 25 unit sinks and 40 unit sources with their cascodes
xln0 ln0 vcn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlnc0 lnd vcnc ln0 0 sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xln1 ln1 vcn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlnc1 lnd vcnc ln1 0 sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xln2 ln2 vcn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlnc2 lnd vcnc ln2 0 sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xln3 ln3 vcn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlnc3 lnd vcnc ln3 0 sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xln4 ln4 vcn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlnc4 lnd vcnc ln4 0 sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xln5 ln5 vcn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlnc5 lnd vcnc ln5 0 sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xln6 ln6 vcn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlnc6 lnd vcnc ln6 0 sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xln7 ln7 vcn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlnc7 lnd vcnc ln7 0 sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xln8 ln8 vcn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlnc8 lnd vcnc ln8 0 sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xln9 ln9 vcn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlnc9 lnd vcnc ln9 0 sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xln10 ln10 vcn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlnc10 lnd vcnc ln10 0 sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xln11 ln11 vcn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlnc11 lnd vcnc ln11 0 sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xln12 ln12 vcn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlnc12 lnd vcnc ln12 0 sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xln13 ln13 vcn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlnc13 lnd vcnc ln13 0 sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xln14 ln14 vcn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlnc14 lnd vcnc ln14 0 sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xln15 ln15 vcn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlnc15 lnd vcnc ln15 0 sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xln16 ln16 vcn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlnc16 lnd vcnc ln16 0 sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xln17 ln17 vcn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlnc17 lnd vcnc ln17 0 sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xln18 ln18 vcn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlnc18 lnd vcnc ln18 0 sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xln19 ln19 vcn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlnc19 lnd vcnc ln19 0 sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xln20 ln20 vcn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlnc20 lnd vcnc ln20 0 sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xln21 ln21 vcn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlnc21 lnd vcnc ln21 0 sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xln22 ln22 vcn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlnc22 lnd vcnc ln22 0 sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xln23 ln23 vcn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlnc23 lnd vcnc ln23 0 sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xln24 ln24 vcn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlnc24 lnd vcnc ln24 0 sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp0 lp0 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc0 lpd vcpc lp0 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp1 lp1 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc1 lpd vcpc lp1 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp2 lp2 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc2 lpd vcpc lp2 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp3 lp3 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc3 lpd vcpc lp3 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp4 lp4 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc4 lpd vcpc lp4 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp5 lp5 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc5 lpd vcpc lp5 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp6 lp6 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc6 lpd vcpc lp6 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp7 lp7 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc7 lpd vcpc lp7 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp8 lp8 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc8 lpd vcpc lp8 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp9 lp9 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc9 lpd vcpc lp9 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp10 lp10 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc10 lpd vcpc lp10 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp11 lp11 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc11 lpd vcpc lp11 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp12 lp12 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc12 lpd vcpc lp12 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp13 lp13 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc13 lpd vcpc lp13 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp14 lp14 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc14 lpd vcpc lp14 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp15 lp15 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc15 lpd vcpc lp15 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp16 lp16 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc16 lpd vcpc lp16 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp17 lp17 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc17 lpd vcpc lp17 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp18 lp18 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc18 lpd vcpc lp18 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp19 lp19 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc19 lpd vcpc lp19 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp20 lp20 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc20 lpd vcpc lp20 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp21 lp21 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc21 lpd vcpc lp21 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp22 lp22 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc22 lpd vcpc lp22 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp23 lp23 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc23 lpd vcpc lp23 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp24 lp24 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc24 lpd vcpc lp24 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp25 lp25 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc25 lpd vcpc lp25 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp26 lp26 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc26 lpd vcpc lp26 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp27 lp27 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc27 lpd vcpc lp27 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp28 lp28 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc28 lpd vcpc lp28 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp29 lp29 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc29 lpd vcpc lp29 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp30 lp30 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc30 lpd vcpc lp30 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp31 lp31 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc31 lpd vcpc lp31 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp32 lp32 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc32 lpd vcpc lp32 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp33 lp33 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc33 lpd vcpc lp33 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp34 lp34 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc34 lpd vcpc lp34 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp35 lp35 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc35 lpd vcpc lp35 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp36 lp36 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc36 lpd vcpc lp36 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp37 lp37 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc37 lpd vcpc lp37 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp38 lp38 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc38 lpd vcpc lp38 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp39 lp39 vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc39 lpd vcpc lp39 vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
vlnd lnd 0 0.35
vlpd lpd 0 {vdd-0.4}
* probe units: a cascoded sink with its drain at 0.35 v, a cascoded source at vdd - 0.4 v
xun un vcn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunc und vcnc un 0 sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
vun und 0 0.35
xup up vcp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xupc upd vcpc up vddl sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
vup upd 0 {vdd-0.4}

.control
set num_threads=1
op
let iref_na = i(vmi)*1e9
let iin_na = i(viin)*1e9
let own_na = i(vmdut)*1e9 - iin_na
let icn_pct = 100*(-i(vun)*1e9/iref_na - 1)
let icp_pct = 100*(i(vup)*1e9/iref_na - 1)
let vref_v = v(iref)
let vcn_v = v(vcn)
let vcnc_v = v(vcnc)
let vcp_drop_v = v(vdd) - v(vcp)
let vcpc_drop_v = v(vdd) - v(vcpc)
let un_drain_v = v(un)
let up_drain_drop_v = v(vdd) - v(up)
let pd_drop_v = v(vdd) - v(xdut.pdc)
let vgn_v = v(xdut.vgn)
let vgp_v = v(xdut.vgp)
let vgi_v = v(xdut.vgi)
let rp_drop_v = v(vdd) - v(xdut.rp)
let rn_v = v(xdut.rn)
echo "iref_na = $&iref_na"
echo "own_na = $&own_na"
echo "iin_na = $&iin_na"
echo "icn_pct = $&icn_pct"
echo "icp_pct = $&icp_pct"
echo "vref_v = $&vref_v"
echo "vcn_v = $&vcn_v"
echo "vcnc_v = $&vcnc_v"
echo "vcp_drop_v = $&vcp_drop_v"
echo "vcpc_drop_v = $&vcpc_drop_v"
echo "un_drain_v = $&un_drain_v"
echo "up_drain_drop_v = $&up_drain_drop_v"
echo "pd_drop_v = $&pd_drop_v"
echo "vgn_v = $&vgn_v"
echo "vgp_v = $&vgp_v"
echo "vgi_v = $&vgi_v"
echo "rp_drop_v = $&rp_drop_v"
echo "rn_v = $&rn_v"
let gmn = @m.xun.msky130_fd_pr__nfet_01v8[gm]
let gmp = @m.xup.msky130_fd_pr__pfet_01v8[gm]
* iin compliance over the core input range
dc vnin 0.27 0.6 0.01
let iin_comp_pct = 100*(i(viin)[0] - i(viin)[33])/(op1.iin_na*1e-9)
echo "iin_comp_pct = $&iin_comp_pct"
* iin noise, reference included
noise v(nout) vnin lin 141 700 1400
setplot noise1
let iin_noise_parms = sqrt(mean(onoise_spectrum^2)*700)*1e12
echo "iin_noise_parms = $&iin_noise_parms"
setplot op1
noise v(vcn) vnin lin 3 990 1010
setplot noise3
let un_noise_parthz = mean(onoise_spectrum)*op1.gmn*1e12
echo "un_noise_parthz = $&un_noise_parthz"
setplot op1
noise v(vcp,vdd) vnin lin 3 990 1010
setplot noise5
let up_noise_parthz = mean(onoise_spectrum)*op1.gmp*1e12
echo "up_noise_parthz = $&up_noise_parthz"
* line transfer from iref, against its value at 1 hz
alter vnin ac = 0
ac dec 20 1 1e5
let hn = mag(v(vcn))
let hp = mag(v(vcp))
let hi = mag(v(vcpc))
let hi_db = db(hi/hi[0])
let hno = hn/mag(v(iref))
let hpo = hp/mag(v(xdut.pdc))
let hio = hi/mag(v(xdut.gd))
let hno_db = db(hno/hno[0])
let hpo_db = db(hpo/hpo[0])
let hio_db = db(hio/hio[0])
let hn_db = db(hn/hn[0])
let hp_db = db(hp/hp[0])
meas ac vcn_1k_db find hn_db at=1e3
meas ac vcp_1k_db find hp_db at=1e3
meas ac vcn_fc_hz when hn_db=-3.0103
meas ac vcp_fc_hz when hp_db=-3.0103
meas ac vcn_own_fc_hz when hno_db=-3.0103
meas ac vcp_own_fc_hz when hpo_db=-3.0103
meas ac gi_own_fc_hz when hio_db=-3.0103
meas ac vcp_own_1k_db find hpo_db at=1e3
.endc
.end
