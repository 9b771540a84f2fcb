bias_mirror start: each line released from vss and from vdd, and the supply ramp
.include benches/lib/ptat_ref.spice
.include cells/bias_mirror.spice
.param ramp=0 en_vcn=0 en_vcnc=0 en_vcp=0 en_vcpc=0 rail=0
vdd vdd 0 pwl(0 {ramp ? 0 : vdd} 100u {vdd})
xref vdd iref ptat_ref
xdut vdd 0 iref vcn vcnc vcp vcpc iin bias_mirror
viin iin nin 0
vnin nin 0 0.45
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
xlp0 lp0 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc0 lpd vcpc lp0 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp1 lp1 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc1 lpd vcpc lp1 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp2 lp2 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc2 lpd vcpc lp2 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp3 lp3 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc3 lpd vcpc lp3 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp4 lp4 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc4 lpd vcpc lp4 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp5 lp5 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc5 lpd vcpc lp5 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp6 lp6 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc6 lpd vcpc lp6 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp7 lp7 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc7 lpd vcpc lp7 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp8 lp8 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc8 lpd vcpc lp8 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp9 lp9 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc9 lpd vcpc lp9 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp10 lp10 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc10 lpd vcpc lp10 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp11 lp11 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc11 lpd vcpc lp11 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp12 lp12 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc12 lpd vcpc lp12 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp13 lp13 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc13 lpd vcpc lp13 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp14 lp14 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc14 lpd vcpc lp14 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp15 lp15 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc15 lpd vcpc lp15 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp16 lp16 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc16 lpd vcpc lp16 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp17 lp17 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc17 lpd vcpc lp17 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp18 lp18 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc18 lpd vcpc lp18 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp19 lp19 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc19 lpd vcpc lp19 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp20 lp20 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc20 lpd vcpc lp20 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp21 lp21 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc21 lpd vcpc lp21 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp22 lp22 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc22 lpd vcpc lp22 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp23 lp23 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc23 lpd vcpc lp23 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp24 lp24 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc24 lpd vcpc lp24 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp25 lp25 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc25 lpd vcpc lp25 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp26 lp26 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc26 lpd vcpc lp26 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp27 lp27 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc27 lpd vcpc lp27 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp28 lp28 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc28 lpd vcpc lp28 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp29 lp29 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc29 lpd vcpc lp29 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp30 lp30 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc30 lpd vcpc lp30 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp31 lp31 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc31 lpd vcpc lp31 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp32 lp32 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc32 lpd vcpc lp32 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp33 lp33 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc33 lpd vcpc lp33 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp34 lp34 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc34 lpd vcpc lp34 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp35 lp35 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc35 lpd vcpc lp35 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp36 lp36 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc36 lpd vcpc lp36 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp37 lp37 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc37 lpd vcpc lp37 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp38 lp38 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc38 lpd vcpc lp38 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp39 lp39 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlpc39 lpd vcpc lp39 vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
vlnd lnd 0 0.35
elpd lpd 0 vdd 0 1 -0.4
* a line is held at a rail through a switch that opens at 1 us; the others start from the operating point with it held
* settled: vcn and vcp within 0.77 mV (2% of a unit), vcnc and vcpc within 10 mV, iin within 2%; the last time outside, in ms
.model swh sw vt=0.5 vh=0.1 ron=1k roff=1e16
vrail rl 0 {rail}
vhn hn 0 pwl(0 {en_vcn} 1u {en_vcn} 2u 0)
vhnc hnc 0 pwl(0 {en_vcnc} 1u {en_vcnc} 2u 0)
vhp hp 0 pwl(0 {en_vcp} 1u {en_vcp} 2u 0)
vhpc hpc 0 pwl(0 {en_vcpc} 1u {en_vcpc} 2u 0)
sn vcn rl hn 0 swh
snc vcnc rl hnc 0 swh
sp vcp rl hp 0 swh
spc vcpc rl hpc 0 swh

.control
set num_threads=1
save v(vcn) v(vcnc) v(vcp) v(vcpc) i(viin) v(vdd) v(iref)
op
let fn = v(vcn)
let fnc = v(vcnc)
let fp = v(vcp)
let fpc = v(vcpc)
let fi = i(viin)
let frail = v(vdd)
echo "final_vcn_v = $&fn"
echo "final_vcp_v = $&fp"
setplot const
let kn = op1.fn
let knc = op1.fnc
let kp = op1.fp
let kpc = op1.fpc
let ki = op1.fi
let krail = op1.frail
let k = 0
while k < 9
  let r = 0
  if k > 7
    alterparam ramp = 1
    alterparam en_vcn = 0
    alterparam en_vcnc = 0
    alterparam en_vcp = 0
    alterparam en_vcpc = 0
  else
    let line = floor(k/2)
    let r = (k - 2*line)*krail
    alterparam ramp = 0
    alterparam rail = $&r
    let e = line eq 0
    alterparam en_vcn = $&e
    let e = line eq 1
    alterparam en_vcnc = $&e
    let e = line eq 2
    alterparam en_vcp = $&e
    let e = line eq 3
    alterparam en_vcpc = $&e
  end
  reset
  tran 5u 6m 0 5u
  let tn = vecmax(time*(abs(v(vcn) - const.kn) gt 0.77m))*1e3
  let tp = vecmax(time*(abs(v(vcp) - const.kp) gt 0.77m))*1e3
  let tnc = vecmax(time*(abs(v(vcnc) - const.knc) gt 10m))*1e3
  let tpc = vecmax(time*(abs(v(vcpc) - const.kpc) gt 10m))*1e3
  let ti = vecmax(time*(abs(i(viin) - const.ki) gt 0.02*abs(const.ki)))*1e3
  if const.k = 0
    echo "t_vcn_vss_ms = $&tn"
  end
  if const.k = 1
    echo "t_vcn_vdd_ms = $&tn"
  end
  if const.k = 2
    echo "t_vcnc_vss_ms = $&tnc"
  end
  if const.k = 3
    echo "t_vcnc_vdd_ms = $&tnc"
  end
  if const.k = 4
    echo "t_vcp_vss_ms = $&tp"
  end
  if const.k = 5
    echo "t_vcp_vdd_ms = $&tp"
  end
  if const.k = 6
    echo "t_vcpc_vss_ms = $&tpc"
  end
  if const.k = 7
    echo "t_vcpc_vdd_ms = $&tpc"
  end
  if const.k = 8
    echo "t_ramp_vcn_ms = $&tn"
    echo "t_ramp_vcp_ms = $&tp"
    echo "t_ramp_vcnc_ms = $&tnc"
    echo "t_ramp_vcpc_ms = $&tpc"
    echo "t_ramp_iin_ms = $&ti"
  end
  setplot const
  let k = k + 1
end
.endc
.end
