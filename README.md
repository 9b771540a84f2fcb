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

A 3-wire serial register (rtl/incus_cfg.sv, SystemVerilog) sets the OTA's gain code; it
goes through the PDK's stock OpenROAD flow on sky130_fd_sc_hd, and one channel bench
co-simulates its RTL driving the channel's gain pins. A Python model of the channel's
envelope and noise (model/) is fitted from block simulations at each corner and compared
with the transistors. doc/datasheet.md is the reference manual. Noise and start-up are
still missed (see Results and signoff/pending).

## Block diagram

```
 mic 4k ── VINP ─┐                  IIN + gm·vd              I0(1+m), sunk           |i|              IENV
 RC 180 Hz VINN ─┤ ota_front ─────────────────▶ bpf_core ──OUT_A│OUT_B──▶ fwr ──────────▶ lpf_smooth ──▶ next stage
                 └ tail (GAIN+1)·IREF           V1   V2 ▲
                                                │    └── ope (comparator with hysteresis on V1, pull-down on V2)
 IREF (PTAT, 10 nA at 27 C) ──▶ bias_mirror ──▶ filtered VCN and VCP lines, VCNC, VCPC, IIN (35 nA)
 G3..G0: static CMOS gain code, nominal 9 (tail 100 nA), 15 for the power row (tail 160 nA)
 CSB SCLK SDI RST_N ──▶ incus_cfg (register) ──▶ GAIN[3:0] = G3..G0
```

| block | file | job |
|---|---|---|
| bias_mirror | cells/bias_mirror.spice | IREF into a cascoded unit diode; the master line VCN and the pfet line VCP made from it, each low-passed near 220 Hz by a pseudo-resistor whose conductance is a PTAT current over UT, with bypasses from the rails that let go near 10 mV; cascode lines VCNC and VCPC; IIN, 3.4 units from a strong-inversion pfet on its own filtered gate |
| ota_front | cells/ota_front.spice | five-transistor weak-inversion OTA, W = 100, L = 1 pfet pair, nfet mirror in moderate inversion, tail of GAIN+1 switched unit legs on VCP; output straight into the core's input diode |
| bpf_core | cells/bpf_core.spice, layout/bpf_core.py | log-domain band-pass (Frey's state space) on nfet_01v8 in isolated p-wells; every current from units of VCN and VCP; damping a 2.5-unit sink; two flipped-follower copies (LS1, LS2); replica bias nodes VB1 and VB2 on 18 pF each; C1 = C2 = 80 units of 30 um x 30 um MIM in one common-centroid array with a dummy ring |
| ope | cells/ope.spice | operating-point elimination: a 3 nA comparator on V1 against the replica VTH with about 20 mV of hysteresis (trip 69 to 77 mV under VTH, release near 49 mV under it), pull-down on V2 with its gate at VSS while V1 is valid |
| fwr | cells/fwr.spice | current-mode full-wave rectifier: class-A pfet diode input, nine copy cells, the half-wave split after the copies, and a linear zero servo on the ninth (class-A) copy, crossing over at 235 to 290 Hz |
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

bpf_core is the extracted layout in every channel bench; the other blocks are schematics
with estimated wire loads. The model rows come from the model fitted at the same corner,
the logic rows from the register's RTL and its routed netlist. f0 and q take 30
fixed-seed mismatch samples at each corner, function_mismatch and idle_mismatch 8, so
their columns give the range over the samples. The table is written by tools/results_table.py from the run it names, and
doc/datasheet.md carries the same table.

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

The run took 38 minutes on 8 cores in a clean clone with an empty HOME (`.ci/run`, rc 0)
and ended SIGNOFF OPEN, with every missed row in signoff/pending; the drawn core's own
configuration ended SIGNOFF PASS. Every row runs the nominal gain code 9 (tail 100 nA,
OTA gm 1.20 uA/V at tt) unless it names another; the power rows run code 15 (tail
160 nA), where a 10 mV rms tone exceeds the 1% THD limit (1.22 to 1.23% at tt and
ff_hot, 1.04% at ss_cold; `signoff sim ... thd --at gain=15`, outside CI). At the nominal
code E(1k) is 2.81 nA at 2.5 mV rms at tt (2.24 at ss_cold, 3.13 at ff_hot), and the idle
IENV is 5.1, 3.9 and 6.6 pA without mismatch (chan) and 14 to 621 pA over the mismatch
samples (idle_mismatch).

| loop (stab.pm_deg) | tt | ss_cold | ff_hot |
|---|---|---|---|
| LS1, the V1 copy follower | 55.5 deg | 57.8 | 53.0 |
| LS2, the V2 copy follower | 60.4 | 63.2 | 57.5 |
| ZERO, the rectifier's zero servo | 89.6 | 94.6 | 90.3 |

The model follows the transistors within 0.3 dB on the envelope at 0.1, 1 and 10 mV rms
at tt and within 0.5% on f0 at every corner; its parameters and long records (the
envelope from 0.01 to 30 mV rms, f0 and noise at every gain code) are in
doc/model_records.md. The register routes into 112 cells with no violation; its hold
slack is 0.17 ns at the fast corner with the 5% derate. In cfg_cosim the register's RTL
writes code 15 over its reset code 9 and the envelope steps 3.55 to 3.72 dB (the pair's
gm rises 1.52 times for the tail's 1.6).

Planted faults, each caught in the same run: one C1 unit of the drawn core left open
(LVS of bpf_core); the elimination pull-down tied off (equilibria; its start-up item stays
pending while start-up fails without it); one rectifier half tied off (fw_db); the
rectifier's standing current tied off, which opens a dead zone (envelope on the model,
and fw_db); and four slips in the register (CSB's edge swapped, GAIN's reset missing,
the bit count wrapping, reset not restarting the count), each failing logic_bench or
logic_reset.

Noise and start-up are missed after three recorded attempts each (doc/design-notes.md,
doc/datasheet.md, Rows not met): the class-A core's many shot-noise branches give 29.8 to
31.2 uV, and IENV, behind the rectifier's zero servo, and the bias lines take longer than
5 ms.

## Use

The project needs ngspice (45), the SKY130 kit at $PDK_ROOT (sky130A, with
sky130_fd_sc_hd), Magic, netgen and KLayout (for the drawn core), Icarus Verilog (13, with
ngspice's d_cosim for the co-simulation), Yosys with its SystemVerilog front end,
OpenROAD and OpenROAD-flow-scripts at $FLOW_HOME (for the register), Python 3 with numpy,
pytest, matplotlib and the klayout module, and the sign-off command `signoff`, which
judges every row against the locked limits. Only a run whose last line reads SIGNOFF
PASS is signed off; the channel ends in SIGNOFF OPEN at best while the items in
signoff/pending are open, and the drawn core's own configuration ends in SIGNOFF PASS.

    make layout         # the core's GDS from layout/bpf_core.py, and doc/bpf_core_layout.png
    make sim            # the channel at tt: band-pass, envelope and power figures
    make test           # measurement and model tests, then signoff run on both configurations, then the open items
    make plots          # the datasheet's curves from bench runs (doc/*.png)
    make model-records  # the model at three corners: doc/model_records.md and doc/envelope.png

`make sim CORNER=ss_cold` runs the same benches at another corner. CI runs `.ci/run`,
which installs the Python packages into a fresh virtual environment and calls
`make test`.

## Benches

Every channel bench includes benches/lib/rig.spice (benches/lib/rig_channel.spice and
static gain sources; cfg_cosim includes rig_channel.spice and the register instead): the
supply from {vdd}, a PTAT reference of 10 nA x T/300.15 K through a pfet cascode stage
(benches/lib/ptat_ref.spice), the microphone behind 4 kOhm at 0.5 V with VINN through the
off-chip 180 Hz RC, gain code 9, the envelope load (an nfet_01v8 diode), 0 V probes in each loop pair and a 0 V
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

| model (command) | env_dev_db, f0_err_pct | model/characterise.py: the block simulations below at the corner, the fits, the model's envelope from 0.1 to 10 mV and its f0 against bpf_ac run in the same command; at tt also the channel's own envelope at 0.1, 1 and 10 mV |
| cfg_tb (command) | failures, unknown_after_reset | tb/cfg_tb.sh: the register's self-checking testbench against a frame-level model, and its reset test, in Icarus |
| cfg_flow (command) | violations, setup and hold slack at the slow and fast corners, derate_pct | flow/cfg_flow.sh: the stock OpenROAD flow on sky130hd, then OpenSTA on the routed register at each corner with a 5% derate |
| cfg_cosim | gain_step_db, code_before, code_after | the register's RTL in Icarus through d_cosim drives G3..G0 with real edges: code 9 after reset, then a frame writes code 15; the envelope at 2.5 mV before and after |

Block benches: bias_mirror_dc, bias_mirror_start, ota_front_dc, bpf_core_dc,
bpf_core_ac (the drawn core's own row), bpf_core_startup, fwr_tran, fwr_stab and lpf_ac.
The model's block decks are in model/decks. tools/measure.py reads the simulator output
for the post steps and is tested by tests/test_measure.py on the cases in tests/cases/;
the model's fits are tested by tests/test_model.py and the plot scripts by
tests/test_plots.py.

## Documents

- doc/datasheet.md: the reference manual: pins, the register map, operating conditions,
  results with their source, the model and the curves.
- doc/design_review.rst: the design review's findings R1 to R32 and the three cases of
  the plan's second reading, each with its failing case, severity, fix and the run that
  answers it.
- doc/design-notes.md: design failures met, with cause and fix, and the recorded
  attempts at each missed limit.
- doc/model_records.md: the model's long records (generated by `make model-records`).
- doc/*.png: the datasheet's curves, each listed there with its generator.
