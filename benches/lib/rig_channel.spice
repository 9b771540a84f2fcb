* channel rig without its gain code: supply, ptat reference, microphone from node src, envelope load
.include cells/incus_channel.spice
.include benches/lib/ptat_ref.spice
.include benches/lib/mic.spice
.include benches/lib/env_load.spice
.param vdd0 = {vdd}

vdd vdd 0 pwl(0 {vdd0} 100u {vdd})
vddr vddr 0 {vdd}
xref vddr irefo ptat_ref
viref irefo iref 0
xmic vinp vinn src mic

* loop pairs joined by 0 V probes from the driving side to the sensing side; vout reads the core output
xch vdd 0 vinp vinn iref g0 g1 g2 g3 ienv ls1a ls1b ls2a ls2b opea opeb zeroa zerob bpf_out fwr_in incus_channel
vp_ls1 ls1a ls1b dc 0 ac 0
vp_ls2 ls2a ls2b dc 0 ac 0
vp_ope opea opeb dc 0 ac 0
vp_zero zeroa zerob dc 0 ac 0
vout fwr_in bpf_out 0
vienv ienv ienvl 0
xload ienvl env_load

* the operating point search starts near the valid state, which it does not always find alone
* (the core and the bias mirror's bypasses have other dc solutions); the corner trend follows the
* supply of the locked corners, and the start-up bench sets its own states
.nodeset v(xch.v1) = {0.828 - 0.54*(vdd - 1.8)} v(opeb) = {0.455 - 0.23*(vdd - 1.8)}
.nodeset v(xch.vcn) = {0.458 - 0.25*(vdd - 1.8)} v(iref) = {0.458 - 0.25*(vdd - 1.8)} v(xch.vcnc) = {0.605 - 0.25*(vdd - 1.8)}
.nodeset v(xch.vcp) = {vdd - 0.976} v(xch.vcpc) = {vdd - 1.14} v(xch.bpf_in) = {0.411 - 0.28*(vdd - 1.8)}
.nodeset v(xch.xfwr.x) = {vdd - 1.071} v(zeroa) = {vdd - 1.13} v(xch.xlpf.vc) = 0.025 v(xch.rect) = 0.161
