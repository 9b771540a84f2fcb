.subckt incus_channel VDD VSS VINP VINN IREF G0 G1 G2 G3 IENV LS1_A LS1_B LS2_A LS2_B OPE_A OPE_B ZERO_A ZERO_B OUT_A OUT_B
* each loop pair and the core output pair are joined by the level above; benches break them
xbias VDD VSS IREF vcn vcnc vcp vcpc bpf_in bias_mirror
xota VDD VSS VINP VINN G0 G1 G2 G3 vcp bpf_in ota_front
xcore VDD VSS vcn vcnc vcp vcpc bpf_in OUT_A v1 OPE_B vth LS1_A LS1_B LS2_A LS2_B bpf_core
xope VDD VSS vcn v1 OPE_A vth ope
xfwr VDD VSS vcn vcnc vcp vcpc OUT_B rect ZERO_A ZERO_B fwr
xlpf VDD VSS vcn vcnc vcp vcpc rect IENV lpf_smooth
* p-well junctions of the state nodes, kept out of the drawn core (anode p-well, cathode deep n-well)
xdw_v1 v1 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=535e-12 perim=105e-6
xdw_v2 OPE_B VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=255e-12 perim=66e-6
.ends incus_channel
