.subckt incus_channel VDD VSS VINP VINN IREF G0 G1 G2 G3 IENV LS1_A LS1_B LS2_A LS2_B OPE_A OPE_B ZERO_A ZERO_B
* loop port pairs are joined by the level above; a stability bench breaks them
* the reference node is the vcn line
xbias VDD VSS IREF vcnc vcp vcpc bpf_in bias_mirror
xota VDD VSS VINP VINN G0 G1 G2 G3 vcp bpf_in ota_front
xcore VDD VSS IREF vcnc vcp vcpc bpf_in bpf_out v1 OPE_B vth LS1_A LS1_B LS2_A LS2_B bpf_core
xope VDD VSS IREF vcp v1 OPE_A vth ope
xfwr VDD VSS IREF vcnc vcp vcpc bpf_out rect ZERO_A ZERO_B fwr
xlpf VDD VSS IREF vcnc vcp vcpc rect IENV lpf_smooth
.ends incus_channel
