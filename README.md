# Incus

Incus is one analog channel of a fully implantable cochlear processor on SKY130. It
takes the voltage of a 4 kOhm electret microphone and gives out a band-limited envelope
current for one electrode, at under a microwatt, so that sixteen channels can run from
an implant's battery. Its heart is a second-order weak-inversion log-domain band-pass
centred at 1 kHz with a Q of 1.4, built on nfet_01v8 state devices, with
operating-point elimination: a comparator with hysteresis and one pull-down transistor
that remove the false operating point in which a weak-inversion log-domain filter can
otherwise settle and stay, held only by leakage. The whole channel is hand-written SPICE
on nfet_01v8, pfet_01v8 and cap_mim_m3_1, and the band-pass core is drawn, DRC clean,
LVS matched and simulated from its extraction in every channel bench.

This is the second cut: every block on one filtered master bias line, corners and
mismatch, the drawn core. The model, the configuration register and the datasheet come
next. Noise and start-up are still missed (see Results and signoff/pending).

## Block diagram

```
 mic 4k ── VINP ─┐                  IIN + gm·vd              I0(1+m), sunk           |i|              IENV
 RC 180 Hz VINN ─┤ ota_front ─────────────────▶ bpf_core ──OUT_A│OUT_B──▶ fwr ──────────▶ lpf_smooth ──▶ next stage
                 └ tail (GAIN+1)·IREF           V1   V2 ▲
                                                │    └── ope (comparator with hysteresis on V1, pull-down on V2)
 IREF (PTAT, 10 nA at 27 C) ──▶ bias_mirror ──▶ filtered VCN and VCP lines, VCNC, VCPC, IIN (35 nA)
 G3..G0: static CMOS gain code, nominal 9 (tail 100 nA), 15 for the power row (tail 160 nA)
```

| block | file | job |
|---|---|---|
| bias_mirror | cells/bias_mirror.spice | IREF into a cascoded unit diode; the master line VCN and the pfet line VCP made from it, each low-passed near 220 Hz by a pseudo-resistor whose conductance is a PTAT current over UT, with bypasses from the rails that let go near 10 mV; cascode lines VCNC and VCPC; IIN, 3.4 units from a strong-inversion pfet on its own filtered gate |
| ota_front | cells/ota_front.spice | five-transistor weak-inversion OTA, W = 100, L = 1 pfet pair, nfet mirror in moderate inversion, tail of GAIN+1 switched unit legs on VCP; output straight into the core's input diode |
| bpf_core | cells/bpf_core.spice, layout/bpf_core.py | log-domain band-pass (Frey's state space) on nfet_01v8 in isolated p-wells; every current from units of VCN and VCP; damping a 2.5-unit sink; two flipped-follower copies (LS1, LS2); replica bias nodes VB1 and VB2 on 18 pF each; C1 = C2 = 80 units of 30 um x 30 um MIM in one common-centroid array with a dummy ring |
| ope | cells/ope.spice | operating-point elimination: a 3 nA comparator on V1 against the replica VTH with about 20 mV of hysteresis (trip 69 to 77 mV under VTH, release near 49 mV under it), pull-down on V2 with its gate at VSS while V1 is valid |
| fwr | cells/fwr.spice | current-mode full-wave rectifier: class-A pfet diode input, nine copy cells, the half-wave split after the copies, and a linear zero servo on the ninth (class-A) copy, crossing over near 50 to 160 Hz |
| lpf_smooth | cells/lpf_smooth.spice | first-order exact log-domain low-pass near 430 Hz, output IENV |
| incus_channel | cells/incus_channel.spice | the top: the six leaves wired together, the state nodes' p-well junctions at their drawn sizes |

## Ports of incus_channel

| port | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VINP | in | microphone, 0.5 V DC |
| VINN | in | microphone through the off-chip 180 Hz RC |
| IREF | in | PTAT reference current, 10 nA at 27 C, sourced into the pin (0.41 to 0.50 V) |
| G0 to G3 | in | gain code, static CMOS levels; tail = (GAIN+1) x IREF |
| IENV | out | envelope current, sourced into the next stage (an nfet diode in the benches) |
| LS1_A, LS1_B | loop | the core's V1 copy follower loop |
| LS2_A, LS2_B | loop | the core's V2 copy follower loop |
| OPE_A, OPE_B | loop | the elimination: OPE_A is the pull-down's drain, OPE_B the core's V2 |
| ZERO_A, ZERO_B | loop | the rectifier's zero servo: ZERO_A its capacitor, ZERO_B the trim gate |
| OUT_A, OUT_B | pair | the core's output (OUT_A) and the rectifier's input (OUT_B), where the benches read the core's output current |

Each pair is one net in use; the level above joins it. The stability bench breaks the
linear loops there for Tian's method, and every channel bench puts its ammeter between
OUT_A and OUT_B.

## Results

The figures come from `.ci/run` on a clean clone of this repository on 2026-12-22, whose
`signoff run signoff/incus.toml` leaves its tables in build/signoff/incus/spec/table.md
and values.csv, unless another run is named. bpf_core is the extracted layout in every channel bench; the other blocks
are schematics (estimated wire loads). f0 and q take 30 fixed-seed mismatch samples at
each corner, so their columns give the range over the samples. The model and logic rows
have no bench yet.

| row | limit | tt (1.8 V, 27 C) | ss_cold (1.62 V, 0 C) | ff_hot (1.98 V, 70 C) | status |
|---|---|---|---|---|---|
| f0 (bpf_ac.f0_hz), extracted core | 750 to 1250 Hz | 951 to 1056 | 846 to 939 | 1078 to 1194 | met |
| q (bpf_ac.q), extracted core | 1.12 to 1.68 | 1.42 to 1.55 | 1.40 to 1.54 | 1.45 to 1.56 | met |
| noise (noise.vn_uvrms) | at most 12 uV | 29.9 | 29.9 | 31.2 | missed |
| thd (thd.thd_pct) | at most 1% | 0.63 | 0.57 | 0.64 | met |
| startup (startup.t_valid_ms) | at most 5 ms | 6.5 to 10 | 9.4 to 10 | 5.0 to 10 | missed |
| startup_states (startup.n_valid) | at least 10 | 0 | 0 | 0 | missed |
| power (power.p_uw, code 15, every process at 1.8 V and 27 C) | at most 1 uW | 0.976 | 0.972 (ss) | 0.976 (ff) | met |
| envelope (model.env_dev_db) | at most 1 dB | no bench yet | | | open |
| model_f0 (model.f0_err_pct) | at most 5% | no bench yet | | | open |
| function_tt (chan.sel_db) | at least 10 dB | 15.9 | | | met |
| function (chan.sel_db) | at least 10 dB | 15.9 | 14.7 | 14.0 | met |
| stability (stab.pm_deg, three linear loops) | at least 45 deg | 55.5 to 86.3 | 57.8 to 87.2 | 53.0 to 87.0 | met |
| fw_db (chan.fw_db), project row | -1 to 1 dB | 0.45 | 0.36 | 0.32 | met |
| equilibria (statespace.n_equilibria), project row | exactly 1 | 1 | 1 | 1 | met |
| logic rows (cfg_tb, cfg_flow) | | no bench yet | | | open |
| stretch: noise 8 uV, power 0.5 uW | | 29.9 uV, 0.976 uW | | | missed |

The run took 34 minutes on 8 cores in a clean clone (`.ci/run`) and ended SIGNOFF OPEN,
with every missed row in signoff/pending. The nominal gain code is 9 (tail 100 nA, OTA
gm 1.20 uA/V at tt by `signoff sim signoff/incus.toml ota_front_dc --corner tt`); the power row runs code 15 (tail 160 nA), where the channel draws
542 nA at tt, the most of any code. At the nominal code E(1k) is 2.71 nA at 2.5 mV rms
at tt (2.11 at ss_cold, 3.04 at ff_hot), and the idle IENV is 5.5, 4.2 and 6.7 pA.

The noise bench splits the input-referred noise by block. At tt the core gives 28.0 uV,
the bias mirror 8.6, the OTA 5.7, the rectifier 2.0 and the bench 1.0; the core's share
is spread over its seven log-domain devices, both followers, the mc1 gate diodes and the
replica stacks (doc/design-notes.md, attempts at noise).

| loop (stab.pm_deg) | tt | ss_cold | ff_hot |
|---|---|---|---|
| LS1, the V1 copy follower | 55.5 deg at 60 kHz | 57.8 at 54 kHz | 53.0 at 66 kHz |
| LS2, the V2 copy follower | 60.4 at 59 kHz | 63.2 at 54 kHz | 57.5 at 65 kHz |
| ZERO, the rectifier's zero servo | 86.3 at 99 Hz | 87.2 at 51 Hz | 87.0 at 160 Hz |

Start-up, by what holds each run out of its band (startup, per-criterion times in its
log): the core's output current is within 2% after 2.4 to 4.5 ms from states 1 to 8 and
from the two states past the elimination threshold at every corner, with V1 and V2 within
5 mV by 2.3 ms. States 9, 10 and the ramp wait for the bias lines (core output valid at
6.8 to 8.6 ms), and IENV is the last everywhere (5.0 to 10 ms): the rectifier's zero is a
linear servo with a time constant near 1 ms that must follow the core's own settling to
0.1 nA, and the low-pass falls from VDD slowly. At tt and ss_cold the rectifier's zero
has not settled even 60 ms after power-up (IENV -8.8 and 35 pA there, against an idle of
5.5 and 4.2 pA), so IENV's band is never met in those runs.

The drawn core alone (`signoff run signoff/bpf_core.toml`, kind analog) is DRC clean
in KLayout's deck and Magic's rules, LVS matched (227 devices, 15 ports), 0.245 mm^2, and
its centre frequency from its block bench on the extracted netlist (stand-in lines,
fixed input currents) is 986, 962 and 981 Hz at tt, ss_cold and ff_hot (row core_f0,
750 to 1250 Hz), from the same `.ci/run`. The planted layout fault (one C1 unit's top plate left open) fails its LVS.
The channel's planted faults: the rectifier with one half-wave tied off fails fw_db, and
the elimination pull-down tied off fails the equilibria row (its start-up item stays
pending while start-up fails without it).

## Use

The project needs ngspice (45), the SKY130 kit at $PDK_ROOT (sky130A), Magic, netgen
and KLayout (for the drawn core), Python 3 with numpy, pytest, matplotlib and the
klayout module, and the sign-off command `signoff`, which judges every row against the
locked limits. Only a run whose last line reads SIGNOFF PASS is signed off; the channel
ends in SIGNOFF OPEN at best while the items in signoff/pending are open, and the drawn
core's own configuration ends in SIGNOFF PASS.

    make layout  # the core's GDS from layout/bpf_core.py, and doc/bpf_core_layout.png
    make sim     # the channel at tt: band-pass, envelope and power figures
    make test    # measurement tests, then signoff run on both configurations, then the open items

`make sim CORNER=ss_cold` runs the same benches at another corner. `make plots` draws
the state-space figure into doc/statespace.png. CI runs `.ci/run`, which installs the
Python packages into a fresh virtual environment and calls `make test`.

## Benches

Every channel bench includes benches/lib/rig.spice: the supply from {vdd}, a PTAT
reference of 10 nA x T/300.15 K through a pfet cascode stage (benches/lib/ptat_ref.spice),
the microphone behind 4 kOhm at 0.5 V with VINN through the off-chip 180 Hz RC, gain
code 9, the envelope load (an nfet_01v8 diode), 0 V probes in each loop pair and a 0 V
ammeter between OUT_A and OUT_B. The channel has more than one dc solution (the core's
false state, the bias mirror's bypasses), so each channel bench takes its operating point
from a 30 ms power-up transient (60 ms in startup) and prints it (V1, V2 and the core
output current) so that a false start shows.

| bench | figures | what it does |
|---|---|---|
| bpf_ac | f0_hz, q | AC from VINP to the core output current; f0 at the peak, Q from the -3 dB points |
| noise | vn_uvrms | .noise from the microphone source to a CCVS that reads the core output ammeter, integrated from 700 to 1400 Hz; each block's share printed |
| thd | thd_pct | 10 mV rms at 1 kHz, core output current, harmonics 2 to 9 over 10 periods after 20 ms |
| startup | t_valid_ms, n_valid | the ten states of the plan, the supply ramp, and V1 at VTH - 80 mV and VTH - 60 mV with V2 at VDD; each run starts from the dc solution with the listed nodes held; valid means the core output within 2%, V1 and V2 within 5 mV and IENV within 1% of the same run's 10 mV envelope |
| power | p_uw | gain code 15, 2.5 mV rms tone, mean supply current with the reference current over 20 to 30 ms |
| chan | sel_db, fw_db, e1k_na, idle_pa | idle, 1 kHz at 2.5 mV, 250 Hz and 4 kHz at 10 mV, 20 ms each; fw_db is E(1k) against the mean of abs(i - mean(i)) of the core's output in the same window |
| stab | pm_deg | Tian's method at LS1, LS2 and ZERO |
| statespace | n_equilibria | the core's capacitor currents over V1 and V2 on a 50 mV grid, without ope and with it in both sweep directions (its comparator has hysteresis); equilibria are crossings of the zero-current contours, states held by leakage (abs(I(C2)) under 100 pA) included; bench lines in place of the bias mirror |

Block benches: bias_mirror_dc, bias_mirror_start, ota_front_dc, bpf_core_dc,
bpf_core_ac (the drawn core's own row), bpf_core_startup, fwr_tran, fwr_stab and lpf_ac.
tools/measure.py reads the simulator output for the post steps and is tested by
tests/test_measure.py on the cases in tests/cases/.

## Documents

- doc/design_review.rst: the design review's findings R1 to R26 and the three cases of
  the plan's second reading, each with its failing case, severity, fix and the run that
  answers it.
- doc/design-notes.md: design failures met, with cause and fix, and the recorded
  attempts at each missed limit.
- doc/statespace.png: the state space of the core with and without elimination.
- doc/bpf_core_layout.png: the drawn core.
