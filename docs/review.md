# Review table

Each finding of the design review of the channel plan (R1 to R12), the bench or run
that answers it in this project, and what that run gave. Figures are from the
schematic, from the run named in the last column; "open" means the answer is not in
yet and the item stands in signoff/pending.

| id | finding | answered by | result | state |
|---|---|---|---|---|
| R1 | The reference design's pfet core does not fit in 1.62 V | bpf_core_dc at tt, ss_cold and ff_hot (block bench) | nfet_01v8 core in isolated p-wells with an all-nfet input lift; every device saturated at the three corners; the channel's ss_cold figures are missed for other reasons (noise, THD, start-up) | answered for the core's DC levels; ss_cold rows open |
| R2 | Noise budget wrong in sum and in terms | noise (ammeter on the core output, CCVS) at every corner, each block's share printed | 103.8 uV at tt, 113.9 at ss_cold, 100.0 at ff_hot against 12; at tt the core 90.3, bias 41.5, bench reference and microphone 29.1, OTA 6.3, rectifier 4.4 uV | open |
| R3 | Bias and reference noise reach the signal | bias_mirror_dc (IIN noise density); noise (bias share) | the gate-line filter was built and then removed (design notes); IIN noise is 0.34 pA/rtHz at 1 kHz against 0.069 with the filter, and the bias share of the input noise is 41.5 uV at tt | open |
| R4 | Noise is budgeted at 27 C only | noise at ff_hot | 100.0 uV at ff_hot; ss_cold is this cut's worst corner (113.9) | open (with R2) |
| R5 | Start-up cannot meet 5 ms behind a slow low-pass | startup at every corner; lpf_ac t_settle_ms; fwr_tran t_zero_ms | low-pass fc 453 Hz, 3.7 ms from a rail at tt; in the channel V1 and V2 are valid by about 4 ms, IENV only after 6.6 to 7.2 ms while the zero servo follows the arriving core current | open |
| R6 | The fold cannot hold the OTA output where stated | ota_front_dc at tt, ss_cold, ff_hot | no fold; the mirror's output VDS margin over VDSsat is 0.30, 0.35 and 0.23 V | answered |
| R7 | Centre-frequency sum wrong; ff_hot exceeds 1250 Hz | bpf_ac, 30 samples at each corner | tt 884 to 1392 Hz, ss_cold 852 to 1131, ff_hot 977 to 1544; 967 Hz at tt without mismatch; 5 of 90 samples outside, with a narrow extra peak at 1.3 to 1.5 kHz | open |
| R8 | Stability cannot be measured inside a leaf | stab, Tian's method at the loop pairs of incus_channel | LS1 53.7 to 56.6 deg and LS2 56.6 to 73.3 deg over the corners; the zero servo -30 to -55 deg and the elimination loop at its trip point -133 to -141 deg | open |
| R9 | The allowed idle output breaks the envelope row | chan (idle_pa) at every corner; fwr_tran | idle IENV 1.41 pA at tt, 0.54 at ss_cold, 4.23 at ff_hot against 3 | open at ff_hot |
| R10 | Selectivity passes with a dead rectifier | chan at every corner (off-band tones at 10 mV, E printed, E <= 0 voids the run) | 16.2, 15.5 and 16.0 dB; E(1k) 1.26 nA at tt. The rectifier fault that kills small signals is not planted yet | answered by the bench; its fault open |
| R11 | The start-up count lets failures pass | startup (ten distinct states, ramp printed, never-valid prints the run length, failed measures fail the run); the planted ope fault | the bench counts 0 of 10 at every corner; the fault is planted and run, but cannot be judged while startup fails without it | open |
| R12 | THD is budgeted at 27 C only | thd at ss_cold | 1.81% at ss_cold, 1.51% at tt, 2.26% at ff_hot; the core alone 0.23, 0.47 and 0.79% (bpf_core_ac) | open |

The review's checks that were not faults (gain-code step, pull-up leakage, the 180 Hz
filter's shift, OTA compression, capacitor area) have not been re-run here.
