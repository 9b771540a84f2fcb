* channel rig: supply, ptat reference, microphone from node src, gain code 4, envelope load
.include benches/lib/ptat_ref.spice
.include benches/lib/mic.spice
.include benches/lib/env_load.spice
.include benches/lib/channel_probed.spice
.param vdd0 = {vdd}

vdd vdd 0 pwl(0 {vdd0} 100u {vdd})
vddr vddr 0 {vdd}
xref vddr irefo ptat_ref
viref irefo iref 0
xmic vinp vinn src mic

* gain code 4: tail 50 nA
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 pwl(0 {vdd0} 100u {vdd})
vg3 g3 0 0

* loop port pairs, joined by 0 V probes from the driving side to the sensing side
xch vdd 0 vinp vinn iref g0 g1 g2 g3 ienv ls1a ls1b ls2a ls2b opea opeb zeroa zerob bpf_out fwr_in channel_probed
vp_ls1 ls1a ls1b dc 0 ac 0
vp_ls2 ls2a ls2b dc 0 ac 0
vp_ope opea opeb dc 0 ac 0
vp_zero zeroa zerob dc 0 ac 0
vout fwr_in bpf_out 0
vienv ienv ienvl 0
xload ienvl env_load
