ota_front block: tail per code, dc transfer, input-referred noise, the microphone's rc
.include benches/lib/ptat_ref.spice
.include benches/lib/mic.spice
.param vcm = 0.5

vdd vdd 0 {vdd}
xref vdd iref ptat_ref
xbias vdd 0 iref vcn vcnc vcp vcpc iin bias_mirror

* differential drive about the microphone's 0.5 v; a slow ramp stands in for a dc sweep, which
* crawls through gmin stepping in this circuit
vd vdn 0 dc 0 ac 1 pwl(0 0 1m 0 5m 0.2 13m -0.2 16m 0)
vcm cm 0 {vcm}
ep vinp cm vdn 0 0.5
en cm vinn vdn 0 0.5
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 0
vg3 g3 0 0
vmota vdd vdda 0
xota vdda 0 vinp vinn g0 g1 g2 g3 vcp out ota_front
* a copy with its output held at the core's input voltage, for the pair's own transfer
xota_h vdd 0 vinp vinn g0 g1 g2 g3 vcp out_h ota_front
vhold out_h 0 dc 0.4

* next stage: the core's input diode carrying iin and the ota's output
vout out cin 0
viin iin cin 0
xmi cin cin 0 0 sky130_fd_pr__nfet_01v8 w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
hsense sense 0 vout 1e6

* the microphone into a second ota at the nominal code, for the rc's gain
vsrc src 0 dc {vcm} ac 1
xmic vinp_m vinn_m src mic
xota_m vdd 0 vinp_m vinn_m vdd 0 0 vdd vcp out_m ota_front
xmi_m out_m out_m 0 0 sky130_fd_pr__nfet_01v8 w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@CODES@
ac dec 50 100 10k
let network = abs(v(vinp_m) - v(vinn_m))
wrdata ota_network.dat network
.endc
.end
