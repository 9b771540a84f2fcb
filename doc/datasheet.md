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

| timing (as constrained in the flow) | value |
|---|---|
| SCLK period | at least 100 ns (10 MHz); the benches use 1 MHz |
| SDI setup and hold to SCLK rising | 20 ns before the edge, held to the edge |
| CSB rising after the last SCLK rising edge | at least half an SCLK period |
| CSB falling before the first SCLK rising edge | at least half an SCLK period |
| RST_N | asynchronous assertion; release while SCLK is idle |

The register routes on sky130_fd_sc_hd through the PDK's stock OpenROAD flow into 112
cells (976 um2 of cells on a 50 um x 50 um die), with the slow (ss, 100 C, 1.60 V) and
fast (ff, -40 C, 1.95 V) Liberty and a 5% derate early and late.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.62 | 1.8 | 1.98 | V |
| temperature | 0 | 27 | 70 | C |
| IREF (PTAT, through a pfet cascode) | | 10 x T / 300.15 K | | nA |
| input tone at the microphone | 0.1 | 2.5 | 10 | mV rms |
| gain code | 0 | 9 | 15 | |

The figures are simulated at three corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C,
high resistance and capacitance) and ff_hot (ff, 1.98 V, 70 C, low resistance and
capacitance). Centre frequency and Q take 30 fixed-seed mismatch samples at each corner.

## Results

Each row of the specification, with its limit and the figure at each corner. The source
column says whether the figure comes from the model, from transistors (the core's
extracted layout and the other blocks' schematics) or from the register's RTL and its
routed netlist. The table is written by tools/results_table.py from the named run.

<!-- results -->
<!-- /results -->

### Rows not met

NOT_MET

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

The model's figures at each corner, with the transistor figures they are compared with,
are printed by the `model` bench and listed below (same run as the results table).

MODEL_TABLE

The envelope against input level, model against the channel's own transient at tt (three
points at 0.1, 1 and 10 mV rms), is plotted in doc/envelope.png.

![envelope](envelope.png)

### Long records from the model

`make model-records` runs the model bench at the three corners and writes
doc/model_records.md (the envelope from 0.01 to 30 mV rms, f0 and input noise at every
gain code) and doc/envelope.png.

RECORDS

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
