* the channel of cells/incus_channel.spice with the core output brought out for an ammeter
.subckt channel_probed VDD VSS VINP VINN IREF G0 G1 G2 G3 IENV LS1_A LS1_B LS2_A LS2_B OPE_A OPE_B ZERO_A ZERO_B BPF_OUT FWR_IN
* the reference node is the vcn line
xbias VDD VSS IREF vcnc vcp vcpc bpf_in bias_mirror
xota VDD VSS VINP VINN G0 G1 G2 G3 vcp bpf_in ota_front
xcore VDD VSS IREF vcnc vcp vcpc bpf_in BPF_OUT v1 OPE_B vth LS1_A LS1_B LS2_A LS2_B bpf_core
xope VDD VSS IREF vcp v1 OPE_A vth ope
xfwr VDD VSS IREF vcnc vcp vcpc FWR_IN rect ZERO_A ZERO_B fwr
xlpf VDD VSS IREF vcnc vcp vcpc rect IENV lpf_smooth
.ends channel_probed
