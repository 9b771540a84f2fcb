# Incus channel: datasheet

Incus is one analog channel of a fully implantable cochlear processor on SKY130. It takes
the voltage of a 4 kOhm electret microphone and gives out a band-limited envelope current
for one electrode. A weak-inversion OTA turns the microphone voltage into a current, a
second-order log-domain band-pass centred at 1 kHz with a Q of 1.4 selects the channel's
band, a current-mode full-wave rectifier and a first-order log-domain low-pass near
430 Hz make the envelope, and a cascoded bias mirror feeds every block from one PTAT
reference current. The band-pass carries operating-point elimination: a comparator with
about 20 mV of hysteresis watches the first state node and, while it sits in the false
state that leakage alone can hold, pulls the second state node down, so the filter can
only settle at its valid operating point. The whole channel draws under 1 uW at 1.8 V, so
that sixteen channels can run from an implant's battery. A 3-wire serial register sets
the OTA's gain code.

Every block is hand-written SPICE on nfet_01v8, pfet_01v8 and cap_mim_m3_1. The band-pass
core is drawn (0.245 mm2), DRC clean and LVS matched, and every channel figure below is
simulated with its extracted netlist. The other blocks are schematics with estimated
wire loads.

## Signal path

```
 mic 4k ── VINP ─┐                    gm·vd                 I0 (1 + x)           |i|              IENV
 RC 180 Hz VINN ─┤ ota_front ───────────────▶ bpf_core ──OUT──▶ fwr ──────────▶ lpf_smooth ──▶ next stage
                 └ tail (GAIN+1)·IREF          V1  V2 ◀── ope (elimination)
 IREF (PTAT) ──▶ bias_mirror ──▶ VCN, VCNC, VCP, VCPC, IIN to every block
 CSB SCLK SDI RST_N ──▶ incus_cfg ──▶ GAIN[3:0] = G3..G0
```

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VINP | analog in | microphone, biased at 0.5 V through its 4 kOhm |
| VINN | analog in | microphone through the off-chip 180 Hz RC (100 kOhm, 8.84 nF) |
| IREF | analog in | PTAT reference current, 10 nA at 27 C, sourced into the pin (0.41 to 0.50 V) |
| IENV | analog out | envelope current, sourced into the next stage's nfet diode |
| G0 to G3 | digital in (channel) | gain code from the register, CMOS levels; tail = (GAIN + 1) x IREF |
| CSB, SCLK, SDI | digital in (register) | serial write port, CMOS levels |
| RST_N | digital in (register) | asynchronous reset, active low |
| LS1_A/B, LS2_A/B, OPE_A/B, ZERO_A/B, OUT_A/B | analog pairs | loop and probe pairs, each joined in use; the benches break them for Tian's method and the output ammeter |

## Configuration register

The register (rtl/incus_cfg.sv) is write-only. A frame is eight bits, MSB first, sampled
on the rising edge of SCLK while CSB is low. Bits 7 to 4 hold the address and bits 3 to 0
the data. The frame takes effect on the rising edge of CSB, and only if exactly eight bits
were clocked since CSB fell (or since reset was released); shorter and longer frames are
ignored, and so are addresses other than 0. GAIN changes only on CSB rising or on reset,
so the gain code is static while the channel runs. A frame with no SCLK edge writes the
last frame's value again, which leaves GAIN unchanged.

| address | name | bits | reset | description |
|---|---|---|---|---|
| 0x0 | GAIN | 3:0 | 9 | OTA gain code: tail (GAIN + 1) x IREF, gm 1.20 uA/V at the reset code (tt) |
| 0x1 to 0xF | none | | | reserved: frames to them are ignored |

| timing, as constrained in flow/constraint.sdc | value |
|---|---|
| SCLK period | at least 100 ns (10 MHz); the benches use 1 MHz |
| SDI | changes between 0 and 20 ns after an SCLK rising edge and is sampled on the next; the benches change it on the falling edge |
| CSB rising | at least half an SCLK period after the last SCLK rising edge of the frame |
| CSB falling | at least half an SCLK period before the first SCLK rising edge |
| RST_N | asserted at any time; released while SCLK and CSB are idle (timed as arriving within 20 ns of either clock) |
| GAIN | settled within 20 ns of CSB rising |

The register routes on sky130_fd_sc_hd through the PDK's stock OpenROAD flow into 112
cells (976 um2 of cells on a 50 um x 50 um die), with the slow (ss, 100 C, 1.60 V) and
fast (ff, -40 C, 1.95 V) Liberty and a 5% derate early and late.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.62 | 1.8 | 1.98 | V |
| temperature | 0 | 27 | 70 | C |
| IREF (PTAT, through a pfet cascode) | | 10 x T / 300.15 K | | nA |
| input tone at the microphone | 0.1 (model, without mismatch) | 2.5 | 10 | mV rms |
| gain code | 0 | 9 | 15 | |

The figures are simulated at three corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C,
high resistance and capacitance) and ff_hot (ff, 1.98 V, 70 C, low resistance and
capacitance). Centre frequency and Q take 30 fixed-seed mismatch samples at each corner,
the selectivity and idle IENV of function_mismatch and idle_mismatch 8.

Every row is at gain code 9 unless it names another; the power rows run code 15. At
code 15 a 10 mV rms tone at 1 kHz exceeds the 1% THD limit: 1.23% at tt, 1.04% at
ss_cold and 1.22% at ff_hot (`signoff sim signoff/incus.toml thd --at gain=15` at each
corner, outside CI, on commit 80787a3); the OTA's larger swing drives the class-A core
deeper into its bias.

The 0.1 mV rms low end is the model's, without mismatch. On mismatch samples the
rectifier's offset sets the envelope's low end (its idle IENV is under Rows not met,
idle_mismatch), and there a 0.1 mV rms tone fails the envelope row's 1 dB: at ss_cold
its envelope stands 4.9 to 12.9 dB above the proportional fit at 1 mV on 6 of 8 samples,
and within 0.32 dB on the other two (a scratch copy of the model's envelope deck that
measures the three means, on the 8 samples of function_mismatch, outside CI, on commit
80787a3).

## Results

Each row of the specification, with its limit and the figure at each corner. The source
column says whether the figure comes from the model, from transistors (the core's
extracted layout and the other blocks' schematics) or from the register's RTL and its
routed netlist. The table is written by tools/results_table.py from the named run.

<!-- results -->
Figures from the `.ci/run` of 2026-12-23 on a clean clone of commit 80787a3 (`signoff run signoff/incus.toml`, build/signoff/incus/spec/values.csv).

| row | figure | limit | tt | ss_cold | ff_hot | source | status |
|---|---|---|---|---|---|---|---|
| f0 | bpf_ac.f0_hz | 750 to 1250 Hz | 951.5 to 1056 (30 samples) | 846 to 939.4 (30 samples) | 1079 to 1194 (30 samples) | transistors: bpf_core extracted, other blocks schematic | met |
| q | bpf_ac.q | 1.12 to 1.68 | 1.419 to 1.549 (30 samples) | 1.398 to 1.539 (30 samples) | 1.447 to 1.558 (30 samples) | transistors: bpf_core extracted, other blocks schematic | met |
| noise | noise.vn_uvrms | at most 12 uV | 29.92 | 29.84 | 31.21 | transistors: bpf_core extracted, other blocks schematic | missed |
| noise_stretch | noise.vn_uvrms | at most 8 uV | 29.92 | 29.84 | 31.21 | transistors: bpf_core extracted, other blocks schematic | missed (stretch) |
| thd | thd.thd_pct | at most 1 % | 0.6266 | 0.5748 | 0.6426 | transistors: bpf_core extracted, other blocks schematic | met |
| startup | startup.t_valid_ms | at most 5 ms | 4.776 to 10 (13 runs) | 5.703 to 10 (11 runs) | 4.322 to 10 (12 runs) | transistors: bpf_core extracted, other blocks schematic | missed |
| startup_states | startup.n_valid | at least 10 | 0 | 0 | 0 | transistors: bpf_core extracted, other blocks schematic | missed |
| power | power.p_uw | at most 1 uW | 0.9794 | 0.9755 | 0.9801 | transistors: bpf_core extracted, other blocks schematic | met |
| power_stretch | power.p_uw | at most 0.5 uW | 0.9794 | 0.9755 | 0.9801 | transistors: bpf_core extracted, other blocks schematic | missed (stretch) |
| envelope | model.env_dev_db | at most 1 dB | 0.3026 | 0.3289 | 0.2085 | model (fitted from block simulations at the corner) | met |
| model_f0 | model.f0_err_pct | at most 5 % | 0.4534 | 0.3179 | 0.1614 | model (fitted from block simulations at the corner) | met |
| function_tt | chan.sel_db | at least 10 dB | 15.93 | (tt only) | (tt only) | transistors: bpf_core extracted, other blocks schematic | met |
| function | chan.sel_db | at least 10 dB | 15.93 | 16.64 | 14.07 | transistors: bpf_core extracted, other blocks schematic | met |
| stability | stab.pm_deg | at least 45 deg | 55.46 to 89.59 (3 runs) | 57.82 to 94.63 (3 runs) | 52.97 to 90.3 (3 runs) | transistors: bpf_core extracted, other blocks schematic | met |
| logic_bench | cfg_tb.failures | at most 0 | 0 | (tt only) | (tt only) | RTL in Icarus | met |
| logic_reset | cfg_tb.unknown_after_reset | at most 0 | 0 | (tt only) | (tt only) | RTL in Icarus | met |
| logic_route | cfg_flow.violations | at most 0 | 0 | (tt only) | (tt only) | routed gate netlist, OpenSTA | met |
| logic_setup_slow | cfg_flow.setup_slack_slow_ns | at least 0 ns | 28.13 | (tt only) | (tt only) | routed gate netlist, OpenSTA | met |
| logic_hold_slow | cfg_flow.hold_slack_slow_ns | at least 0 ns | 0.5463 | (tt only) | (tt only) | routed gate netlist, OpenSTA | met |
| logic_setup_fast | cfg_flow.setup_slack_fast_ns | at least 0 ns | 29.29 | (tt only) | (tt only) | routed gate netlist, OpenSTA | met |
| logic_hold_fast | cfg_flow.hold_slack_fast_ns | at least 0 ns | 0.1728 | (tt only) | (tt only) | routed gate netlist, OpenSTA | met |
| logic_derate | cfg_flow.derate_pct | at least 5 % | 5 | (tt only) | (tt only) | routed gate netlist, OpenSTA | met |
| fw_db | chan.fw_db | -1 to 1 dB | 0.7668 | 0.8847 | 0.5624 | transistors: bpf_core extracted, other blocks schematic | met |
| function_mismatch | chan.sel_db | at least 10 dB | 15.51 to 17.01 (8 samples) | 15.24 to 18.04 (8 samples) | 13.14 to 15.05 (8 samples) | transistors: bpf_core extracted, other blocks schematic | met |
| idle_mismatch | chan.idle_pa | at most 3 pA | 17.72 to 558.2 (8 samples) | 19.61 to 525.1 (8 samples) | 14.28 to 620.6 (8 samples) | transistors: bpf_core extracted, other blocks schematic | missed (stretch) |
| equilibria | statespace.n_equilibria | exactly 1 | 1 | 1 | 1 | transistors: bpf_core extracted, other blocks schematic | met |
| gain_step | cfg_cosim.gain_step_db | 3.4 to 4.1 dB | 3.608 | 3.552 | 3.721 | transistors: bpf_core extracted, other blocks schematic | met |
<!-- /results -->

### Rows not met

- **noise**: 29.9 uV rms at tt, 29.8 at ss_cold and 31.2 at ff_hot against 12 (and the
  stretch 8). The core gives 28 to 29 uV of it, spread over many shot-noise branches of 3
  to 9 uV each (its log-domain devices, both followers, the mc1 gate diodes, the replica
  stacks); the bias lines add 8.6 uV and the OTA 5.7 (noise bench shares at tt). Three
  recorded attempts took it from 104 to 29.9 uV; a class-A core at 35 nA inside 1 uW
  cannot reach 12 uV, and the class-AB core that would is not built. The model agrees:
  no gain code reaches 12 uV (17.8 uV at code 15).
- **startup** and **startup_states**: 4.3 to 10 ms against 5, and none of the ten states
  within 5 ms; only the two states past the elimination threshold are valid within 5 ms,
  at tt and ff_hot. The core's own output is valid after 2.3 to 3.8 ms from states 1 to 8
  and from those two states, but IENV comes last everywhere (5.7 to 8.8 ms from states 1
  to 8): the rectifier's linear zero servo (crossover 235 to 290 Hz) must follow the
  core's settling to 0.1 nA, and the low-pass falls from VDD slowly. States 9, 10 and the
  supply ramp also wait for the bias lines (VCN 3.4 to 4.0 ms, VCP over 6 ms from VSS).
- **power_stretch**: 0.975 to 0.980 uW against the stretch 0.5 uW (the row of 1 uW is met
  with 2.0% margin at code 15).
- **idle_mismatch** (stretch): 14 to 621 pA of idle IENV over the mismatch samples against
  the 3 pA of the design plan: the rectifier's zero servo nulls only its ninth cell, and
  the eight cells' own offsets pass the split into IENV.

## Model

The channel model (model/incus_model.py) takes every parameter from block simulations
that `model/characterise.py` runs at the corner it is judged at, through the same PDK
header and the same cell netlists as the other benches, the core extracted. Nothing in
it is typed in from another run.

| block | equations | fitted from |
|---|---|---|
| ota_front | i = I_tail(code) tanh(v_d / V_lin), I_tail = (code + 1) I_unit; the microphone network's gain table | tail at all 16 codes (op), a slow ramp of v_d at codes 0, 9 and 15 with the output held at the core's input voltage, an ac sweep of the microphone into a second OTA |
| bpf_core | f0 = sqrt(I_c1 I_a2) / (2 pi n U_T sqrt(C1 C2)), Q = sqrt(I_c1 I_a2) / I_q sqrt(C1 / C2), gain at f0, compression 1 / sqrt(1 + (a / a_c)^2), input stops at -I_IN | coupling and damping currents of the extracted devices (op), state-node capacitances (ac admittance at 50 to 200 kHz), n of each coupling device from a gate sweep at its own drain voltage, an ac sweep, a transient at 2 nA and 20 nA |
| fwr | out = g+ max(i - o - d, 0) + g- max(o - i - d, 0) + idle | seven tone amplitudes from 0 to 20 nA, the halves split at the output's own lag |
| lpf_smooth | out = G I_ref (in / I_ref)^p + offset, pole f_c | twelve held input levels from 10 pA to 30 nA, an ac sweep at 2 nA |
| noise | input-referred density = sqrt(S_ota^2 + (S_core / gm)^2) / |H_mic| | .noise of the OTA (codes 0, 9, 15) and of the core (input current to output current) |

The model's fitted parameters at each corner, with the transistor figures they are
compared with, are printed by the `model` bench and tabled in doc/model_records.md (the
same run as the results table). At tt: I0 = 36.97 nA, I_q = 25.73 nA, n = 1.505,
C1 = 149.2 pF and C2 = 148.4 pF give f0 = 1016 Hz against the channel's 1011 Hz and
Q = 1.441 against 1.478; the OTA's gm is 1.24 uA/V at code 9 with a tanh range of 81 mV;
the rectifier's halves have gains of 0.98 and 1.14 with 6.6 pA of offset and 2.9 pA of
dead zone;
the low-pass has a gain of 1.03 at 1 nA and its pole at 430 Hz. The model's input noise
at code 9 is 28.5 uV rms against the noise bench's 29.9 uV: it leaves out the rectifier
and the correlation of the shared bias lines.

Against the channel's own transient at tt, the model's mean IENV is 0.23 dB low at
0.1 mV rms, 0.04 dB at 1 mV and 0.06 dB at 10 mV (116 pA, 1.14 nA and 11.0 nA on
transistors).

The envelope against input level, model against the channel's own transient at tt (three
points at 0.1, 1 and 10 mV rms), is plotted in doc/envelope.png.

![envelope](envelope.png)

### Long records from the model

`make model-records` runs the model bench at the three corners and writes
doc/model_records.md (the envelope from 0.01 to 30 mV rms, f0 and input noise at every
gain code) and doc/envelope.png.

From the model of the same CI run (tools/model_records.py on its model folders; `make model-records` makes the same records anew):

| corner | envelope within +-1 dB of k v | at 0.01 mV | at 30 mV | input noise, code 0 / 9 / 15 |
|---|---|---|---|---|
| tt | 0.020 to 24 mV rms | -1.85 dB | -1.83 dB | 280 / 28.5 / 18.0 uV rms |
| ss_cold | 0.042 to 21.5 mV rms | -1.95 dB | -2.10 dB | 276 / 28.1 / 17.8 uV rms |
| ff_hot | 0.01 (the record's lowest) to 26.8 mV rms | -0.61 dB | -1.29 dB | 292 / 29.7 / 18.8 uV rms |

The envelope leaves the +-1 dB band below 0.02 mV rms at tt and 0.04 at ss_cold (at
ff_hot it stays inside down to 0.01 mV), where the rectifier's offset and dead zone of a
few pA take a visible share of an envelope of 20 to 40 pA (the model's figures, without
mismatch: on mismatch samples the rectifier's offset sets the low end, where a 0.1 mV
rms tone fails the envelope row's 1 dB, as Operating conditions says), and above about
24 mV rms, where the OTA's output reaches -IIN and the core's input stops there. No gain
code meets the specification's 12 uV of input noise in the model: the best is 17.8 uV at
code 15, because the core's own noise, referred through the OTA's gm, dominates at every
code. The model's f0 does not depend on the code (1016, 903 and 1152 Hz at the three
corners).

## Curves

| figure | what | generator | run |
|---|---|---|---|
| doc/bpf_response.png | band-pass response, OUT's current per input volt, at three corners | tools/plot_bpf_response.py | `make plots` (bpf_ac, no mismatch) |
| doc/noise_density.png | input-referred noise density at tt and each block's share | tools/plot_noise_density.py | `make plots` (noise) |
| doc/envelope.png | envelope against input level, model and transistors | tools/model_records.py | `make model-records` |
| doc/startup.png | start-up from the ten initial states and the supply ramp at tt | tools/plot_startup.py | `make plots` (startup) |
| doc/statespace.png | the core's state space with and without elimination | tools/plot_statespace.py | `make plots` (statespace) |
| doc/bpf_core_layout.png | the drawn core | layout/bpf_core.py | `make layout` |

![band-pass](bpf_response.png)

![noise](noise_density.png)

![start-up](startup.png)

![state space](statespace.png)

![layout](bpf_core_layout.png)
