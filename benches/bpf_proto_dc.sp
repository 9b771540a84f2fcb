bpf_proto dc current
vdd VDD 0 {vdd}
vss VSSD 0 0
* bench references: 10 nA into a unit diode for vb; in held 0.3 V under vdd for headroom at ss_cold
iref VDD VB 10n
xbn VB VB 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
vin IN 0 {vdd-0.3}
xdut VDD VSSD IN VB V1 V2 bpf_proto

.control
set num_threads=1
op
let istack = i(vss)*1e9
echo "istack = $&istack"
echo "v_in = $&v(IN)"
echo "v_1 = $&v(V1)"
echo "v_2 = $&v(V2)"
.endc
.end
