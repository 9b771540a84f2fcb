# Review table

Each finding of the design review of the channel plan (R1 to R12), the bench or run
that answers it in this project, and what that run gave. Figures are from the
schematic, from the run named in the last column; "open" means the answer is not in
yet and the item stands in signoff/pending.

| id | finding | answered by | result | state |
|---|---|---|---|---|
| R1 | The reference design's pfet core does not fit in 1.62 V | bpf_core_dc at tt, ss_cold and ff_hot (block bench, ideal lines) | nfet_01v8 core in isolated p-wells; every device saturated at the three corners, the least VDS 0.17 V; the channel's own ss_cold rows are still missed for other reasons | answered for the core's DC levels; ss_cold rows open |
| R2 | Noise budget wrong in sum and in terms | noise (ammeter on the core output, CCVS) at every corner | 71.8 uV at tt, 124 at ss_cold, 53 at ff_hot against 12; the core's copy followers and its replica bias branch carry most of it (noise contributions of the tt run) | open |
| R3 | Bias and reference noise reach the signal | bias_mirror_dc (IIN noise density); noise | the gate-line filter was built and then removed (design notes); IIN noise is now 0.34 pA/rtHz at 1 kHz against 0.069 with the filter | open |
| R4 | Noise is budgeted at 27 C only | noise at ff_hot | 53 uV at ff_hot; ss_cold is the worst corner of this cut | open (with R2) |
| R5 | Start-up cannot meet 5 ms behind a slow low-pass | startup at every corner; lpf_ac t_settle_ms | low-pass fc 428 Hz, 3.8 ms from a rail at tt; the channel reaches no valid state within 5 ms (core 5.5 to 6.5 ms, the rectifier's servo later) | open |
| R6 | The fold cannot hold the OTA output where stated | ota_front_dc at tt, ss_cold, ff_hot | no fold; the mirror's output VDS margin over VDSsat is 0.30, 0.35 and 0.23 V | answered |
| R7 | Centre-frequency sum wrong; ff_hot exceeds 1250 Hz | bpf_ac, 30 samples at each corner | tt 874 to 1124 Hz (950 Hz without mismatch); ff_hot broken (median 198 Hz) by the core's level shift | open |
| R8 | Stability cannot be measured inside a leaf | stab, Tian's method at the loop pairs of incus_channel | pairs LS1, LS2, OPE and ZERO exist; LS1 22.9 deg, LS2 45.0 deg at tt; the ZERO figure is not yet trustworthy and OPE is not yet held at its trip point | open |
| R9 | The allowed idle output breaks the envelope row | chan (idle_pa) at every corner; fwr_tran | idle IENV 1.44 pA at tt in chan; 7.6 pA at ff_hot on the rectifier's block bench | open at ff_hot |
| R10 | Selectivity passes with a dead rectifier | chan at every corner (off-band tones at 10 mV, E printed, E <= 0 voids the run) | 15.5, 14.0 and 15.8 dB; E(1k) 1.57 nA at tt. No rectifier fault that kills small signals has been planted yet | answered by the bench; its fault not yet built |
| R11 | The start-up count lets failures pass | startup (ten distinct states, ramp printed, never-valid prints the run length, failed measures fail the run); the planted ope fault | the bench counts 0 of 10 at every corner; the fault is planted but cannot be judged while startup fails without it | open |
| R12 | THD is budgeted at 27 C only | thd at ss_cold | 2.61% at ss_cold, 1.31% at tt | open |

The review's checks that were not faults (gain-code step, pull-up leakage, the 180 Hz
filter's shift, OTA compression, capacitor area) have not been re-run here.
