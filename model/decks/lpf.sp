lpf_smooth block: dc transfer and pole
.include benches/lib/ptat_ref.spice
.include benches/lib/env_load.spice

vdd vdd 0 {vdd}
xref vdd iref ptat_ref
xbias vdd 0 iref vcn vcnc vcp vcpc iin bias_mirror
xiinl iin iin 0 0 sky130_fd_pr__nfet_01v8 w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58

* input: the rectifier's mean output from bench sources, unit ac at 2 nA, then dc levels held 4 ms each
iin 0 lin dc 2n ac 1
isteps 0 lsteps pwl(@STEPS@)
vsteps lsteps lin 0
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
* a dc sweep crawls through gmin stepping in this circuit, so the levels come from a transient
alter iin dc = 0
tran 10u @STOP@ 0 10u
let iin = i(vsteps)
let ienv = i(vlam)
linearize iin ienv
wrdata lpf_steps.dat iin ienv
.endc
.end
