lpf_smooth block: dc transfer and pole
.include benches/lib/ptat_ref.spice
.include benches/lib/env_load.spice

vdd vdd 0 {vdd}
xref vdd iref ptat_ref
xbias vdd 0 iref vcn vcnc vcp vcpc iin bias_mirror
xiinl iin iin 0 0 sky130_fd_pr__nfet_01v8 w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58

* input: the rectifier's mean output from a bench source
iin 0 lin dc 2n ac 1
xlpf vdd 0 vcn vcnc vcp vcpc lin lout lpf_smooth
vlam lout env 0
xload env env_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 40 1 100k
let gain = abs(i(vlam))
wrdata lpf_ac.dat gain
dc iin 10p 30n 10p
let ienv = i(vlam)
wrdata lpf_dc.dat ienv
.endc
.end
