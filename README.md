# Incus

Incus is one analog channel of a fully implantable cochlear processor on SKY130. It
takes the voltage of a 4 kOhm electret microphone and gives out a band-limited envelope
current for one electrode, at under a microwatt, so that sixteen channels can run from
an implant's battery. Its heart is a second-order weak-inversion log-domain band-pass
centred at 1 kHz with a Q of 1.4, built on nfet_01v8 state devices, with
operating-point elimination: a comparator and one pull-down transistor that remove the
false operating point in which a weak-inversion log-domain filter can otherwise settle
and stay, held only by leakage. The whole channel is hand-written SPICE on
nfet_01v8, pfet_01v8 and cap_mim_m3_1.

This is the first cut, simulated as schematics with estimated wire loads. Corners,
mismatch and the drawn core come next, then the model, the configuration register and
the datasheet.

## Block diagram

```
 mic 4k ── VINP ─┐                  IIN + gm·vd              I0(1+m), sunk           |i|              IENV
 RC 180 Hz VINN ─┤ ota_front ─────────────────▶ bpf_core ─────────────────▶ fwr ──────────▶ lpf_smooth ──▶ next stage
                 └ tail (GAIN+1)·IREF           V1   V2 ▲
                                                │    └── ope (comparator on V1, pull-down on V2)
 IREF (PTAT, 10 nA at 27 C) ──▶ bias_mirror ──▶ VCN VCNC VCP VCPC lines, IIN (35 nA)
 G3..G0: static CMOS gain code, nominal 4 (tail 50 nA)
```

| block | file | job |
|---|---|---|
| bias_mirror | cells/bias_mirror.spice | cascoded nfet diode for IREF; gate lines VCNC, VCP, VCPC (the IREF node is the VCN line); IIN, 35 nA from a strong-inversion cascoded pfet |
| ota_front | cells/ota_front.spice | five-transistor weak-inversion OTA, pfet pair, strong-inversion nfet mirror, tail of GAIN+1 switched unit legs; output straight into the core's input diode |
| bpf_core | cells/bpf_core.spice | log-domain band-pass (Frey's state space) on nfet_01v8 in isolated p-wells, C1 = C2 = 75 units of 30 um x 30 um MIM; its pfet sources hang on a local line, so VCP and VCPC are unused in it |
| ope | cells/ope.spice | operating-point elimination: comparator on V1 against VTH, pull-down on V2 |
| fwr | cells/fwr.spice | current-mode full-wave rectifier of the core's output current, zero set by a servo on that current |
| lpf_smooth | cells/lpf_smooth.spice | first-order log-domain low-pass at about 400 Hz, output IENV |
| incus_channel | cells/incus_channel.spice | the top: the six leaves wired together |

## Ports of incus_channel

| port | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VINP | in | microphone, 0.5 V DC |
| VINN | in | microphone through the off-chip 180 Hz RC |
| IREF | in | PTAT reference current, 10 nA at 27 C, sourced into the pin (below 0.5 V at ss_cold) |
| G0 to G3 | in | gain code, static CMOS levels; tail = (GAIN+1) x IREF |
| IENV | out | envelope current, sourced into the next stage (an nfet diode in the benches) |
| LS1_A, LS1_B | loop | the core's V1 copy follower loop; the level above joins them |
| LS2_A, LS2_B | loop | the core's V2 copy follower loop; the level above joins them |
| OPE_A, OPE_B | loop | the elimination loop: OPE_A is the pull-down's drain, OPE_B the core's V2; the level above joins them |
| ZERO_A, ZERO_B | loop | the rectifier's zero servo: ZERO_A the servo capacitor, ZERO_B the trim gate; the level above joins them |

Each pair of loop ports is one net in use. The stability bench breaks it there for
Tian's method.

## Results

Every figure below comes from the schematic (estimated wire loads, no layout) in the
run `signoff run signoff/incus.toml` of 2026-12-21 on this repository, whose tables
are build/signoff/incus/spec/table.md and values.csv. f0 and q take 30 fixed-seed
mismatch samples at each corner, so their columns give the range over the samples.
The model and logic rows have no bench yet. function_tt, function and power are met;
every other row is open in signoff/pending.

| row | limit | tt (1.8 V, 27 C) | ss_cold (1.62 V, 0 C) | ff_hot (1.98 V, 70 C) | status |
|---|---|---|---|---|---|
| f0 (bpf_ac.f0_hz) | 750 to 1250 Hz | 884 to 1392 | 852 to 1131 | 977 to 1544 | missed by 2 and 3 samples |
| q (bpf_ac.q) | 1.12 to 1.68 | 1.25 to 8.4 | 1.24 to 1.53 | 1.20 to 25.2 | missed by 3 and 2 samples |
| noise (noise.vn_uvrms) | at most 12 uV | 103.8 | 113.9 | 100.0 | missed |
| thd (thd.thd_pct) | at most 1% | 1.51 | 1.81 | 2.26 | missed |
| startup (startup.t_valid_ms) | at most 5 ms | 6.8 to 10 | 7.0 to 10 | 6.8 to 10 | missed |
| startup_states (startup.n_valid) | at least 10 | 0 | 0 | 0 | missed |
| power (power.p_uw, every process at 1.8 V and 27 C) | at most 1 uW | 0.592 | 0.605 (ss) | 0.583 (ff) | met |
| envelope (model.env_dev_db) | at most 1 dB | no bench yet | | | open |
| model_f0 (model.f0_err_pct) | at most 5% | no bench yet | | | open |
| function_tt (chan.sel_db) | at least 10 dB | 16.2 | | | met |
| function (chan.sel_db) | at least 10 dB | 16.2 | 15.5 | 16.0 | met |
| stability (stab.pm_deg, four loops) | at least 45 deg | -140 to 64 | -141 to 73 | -133 to 57 | missed by two loops |
| logic rows (cfg_tb, cfg_flow) | | no bench yet | | | open |
| stretch: noise 8 uV, power 0.5 uW | | 103.8 uV, 0.592 uW | | | missed |

Without mismatch the channel's f0 and Q at tt are 967 Hz and 1.37 (`signoff sim
signoff/incus.toml bpf_ac --corner tt --samples 0`). The chan runs give E(1k) =
1.26 nA at 2.5 mV rms at tt (0.98 at ss_cold, 1.49 at ff_hot), 5.2 dB under the 2.3 nA
the plan expects, and an idle IENV of 1.41 pA at tt, 0.54 pA at ss_cold and 4.23 pA at
ff_hot. The operating point at tt is V1 = 0.910 V, V2 = 0.538 V and a core output
current of 33.4 nA; the supply current at tt is 329 nA.

The noise bench splits the input-referred noise by block. At tt the core gives
90.3 uV, the bias mirror 41.5, the bench's reference and microphone 29.1, the OTA 6.3,
the rectifier 4.4 and the low-pass 1.4.

| loop (stab.pm_deg) | tt | ss_cold | ff_hot |
|---|---|---|---|
| LS1, the V1 copy follower | 56.6 deg at 119 kHz | 55.3 at 104 kHz | 53.7 at 150 kHz |
| LS2, the V2 copy follower | 63.9 at 99 kHz | 73.3 at 95 kHz | 56.6 at 100 kHz |
| ZERO, the rectifier's zero servo | -55.2 at 35 Hz | -53.6 at 17 Hz | -30.2 at 60 Hz |
| OPE, the elimination loop at its trip point | -140.3 at 4.5 kHz | -141.2 at 3.9 kHz | -133.3 at 4.8 kHz |

The elimination loop is held at its trip point by 30 nA pushed into V2, past the
19 nA at which the pull-down takes over at tt. Its crossover lies above the core's own
poles near 1 kHz, so as a linear loop it has no margin; in the start-up runs it acts
as a one-sided corrector and is off at the valid state. Both negative margins are
open.

## Use

The project needs ngspice (45), the SKY130 kit at $PDK_ROOT (sky130A), Python 3 with
numpy, pytest and matplotlib, and the sign-off command `signoff`, which judges every
row against the locked limits. Only a run whose last line reads SIGNOFF PASS is signed
off; this first cut ends in SIGNOFF OPEN at best, with the open items in
signoff/pending.

    make sim     # the channel at tt: band-pass, envelope and power figures
    make test    # measurement tests, then signoff run signoff/incus.toml, then the open items

`make sim CORNER=ss_cold` runs the same benches at another corner. `make plots` draws
the state-space figure into docs/statespace.png. CI runs `.ci/run`, which installs
the Python packages into a fresh virtual environment and calls `make test`.

## Benches

Every channel bench includes benches/lib/rig.spice: the supply from {vdd}, a PTAT
reference of 10 nA x T/300.15 K through a pfet cascode stage (benches/lib/ptat_ref.spice),
the microphone behind 4 kOhm at 0.5 V with VINN through the off-chip 180 Hz RC, gain
code 4, the envelope load (an nfet_01v8 diode), 0 V probes in each loop pair, and a 0 V
ammeter between the core output and the rectifier input. Each bench prints the
operating point (V1, V2 and the core output current) so that a false start shows.

| bench | figures | what it does |
|---|---|---|
| bpf_ac | f0_hz, q | AC from VINP to the core output current; f0 at the peak, Q from the -3 dB points |
| noise | vn_uvrms | .noise from the microphone source to a CCVS that reads the core output ammeter, integrated from 700 to 1400 Hz; each block's share printed beside it |
| thd | thd_pct | 10 mV rms at 1 kHz, core output current, harmonics 2 to 9 over 10 periods after 20 ms |
| startup | t_valid_ms (eleven), n_valid | the ten initial states of the plan and the supply ramp, 10 ms each |
| power | p_uw | 2.5 mV rms tone, mean supply current with the reference current over 20 to 30 ms |
| chan | sel_db, e1k_na, idle_pa | idle, 1 kHz at 2.5 mV, 250 Hz and 4 kHz at 10 mV, 20 ms each |
| stab | pm_deg | Tian's method at each loop pair; the elimination loop is pushed to its trip point by 30 nA into V2 |
| statespace | (plot) | the core's capacitor currents over V1 and V2 on a 0.12 V grid, with and without ope, on the real bias mirror |

Block benches: bias_mirror_dc, ota_front_dc, bpf_core_dc, bpf_core_ac,
bpf_core_startup, fwr_tran and lpf_ac. tools/measure.py reads the simulator output for
the post steps and is tested by tests/test_measure.py on the cases in tests/cases/.

## Documents

- docs/design-notes.md: design failures met so far, with cause and fix.
- docs/review.md: the design review's findings R1 to R12 and what answers each.
- docs/statespace.png: the state space of the core with and without elimination.
