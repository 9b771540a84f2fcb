# Design notes

Design failures met while building the channel, each with its cause and the fix taken,
block by block, and the recorded attempts at each missed limit. Figures are from the
benches named, at tt unless a corner is given. The second cut (this design) comes first
in each section; the first cut's notes follow under their own heading. Where no fix is
in yet, the item stands in signoff/pending.

## Attempts at missed limits

**Noise (at most 12 uV rms).** The first cut measured 104 uV at tt (noise), most of it
from bias generation: the core's one-unit pfet line, the VCN diode, the replica
branches and the reference.

1. Core pfet sources moved from the local one-unit line to the filtered VCP units, and
   the nominal gain code raised from 4 to 9 (tail 100 nA, gm 1.18 uA/V). With noiseless
   stand-in lines the core gave 39.7 uV (scratch run of the noise bench, tt).
2. The V2 follower, the mc1 gate chain and the input shift raised to 20 nA with W of
   5 um or more, the narrow replicas replaced by unit devices, the loops rebalanced by
   the widths of xmsb, xmd2, xmr0 and xmrb: 35.7 uV on stand-in lines.
3. The two dc replica nodes VB1 and VB2 loaded with 18 pF each (ten MIM units), and the
   filtered bias mirror in: 29.9 uV at tt, 29.9 at ss_cold and 31.2 at ff_hot (noise, in
   the clean-clone CI run named in the README). A try with the mc1 gate chain at one unit,
   to save 10 nA, gave 31.3 uV and 0.3% more THD, and was undone.

What is left is spread over many sources of 3 to 9 uV each: the seven log-domain devices
themselves (about 4 uV each), the two followers' devices and sources, the mc1 gate
diodes, the replica stacks, the bias lines (9 uV) and the OTA (5.7 uV). A class-A core
at 35 nA, whose output current may swing at most 60% at 10 mV, cannot carry that many
shot-noise branches inside 12 uV and 1 uW; the plan's next step is a class-AB
(companding) log-domain core, which is not built. Noise stays open with 29.9 to 31.2 uV
as its best figure.

**Start-up (every state within 5 ms).** The first cut reached no state within 5 ms.

1. Second cut, with the channel released by uic: every state took the same 7 ms,
   because the bias mirror's inner nodes, which the bench did not list, started at
   0 V. The runs now start from the dc solution with the listed nodes held.
2. Second cut as it stands: the core's output is within 2% after 2.5 to 4.7 ms from
   states 1 to 8 and from the two states past the elimination threshold at every
   corner. States 9, 10 and the ramp wait for the bias lines (7 to 8.7 ms), and IENV is
   the last everywhere (6.6 to 10 ms): the rectifier's zero is a linear servo near
   110 to 200 Hz, whose time constant of about 1 ms must follow the core's own settling
   tail to within 0.1 nA, and the low-pass falls from VDD at nUT per time constant.
3. Two more rounds of the bias mirror's bypasses (current-limited pull devices, the
   pseudo-resistor gate riding on the line) brought VCN and VCP from a rail to 1 to
   2.5 ms at tt, but left 3.7 to 5.8 ms after the ramp, states that did not settle in
   6 ms at ss_cold and ff_hot, and 27 nA of own current at ff_hot; they were not kept.

One run outside CI with the mismatch of the highest-Q sample (ff_hot, sample 30 of the
CI run, Q 1.56; the startup deck with that seed): the core's output is valid after 2.1
to 2.8 ms from states 1 to 8, no later than without mismatch, so the core's own ringing is
not what holds start-up back.

Start-up stays open; its figures are in the README.

**Selectivity on mismatch samples (function_mismatch, at least 10 dB, a project row).**
Missed on 2 of 8 ss_cold samples (-3.07 and 7.95 dB) with the rectifier's fixed zero at
0.88 to 0.96 of its copy. Four trials of a resized zero and its servo, then the kept
design, are under fwr; the row now holds at every corner (13.1 to 18.0 dB).

## Crossings

Each block's shortest bench ran once, outside CI, at the crossings that the ranges
allow: A is ss at 1.62 V and 70 C (cap high), B ff at 1.62 V and 70 C (cap low), C ss at
1.62 V and 0 C with cap low, D ff at 1.98 V and 70 C with cap high (A and B by
`signoff sim --corner ss_cold --at temp=70` and `--corner ff_hot --at vdd=1.62`, C and D
by the ss_cold and ff_hot decks with the passives' corner swapped in their headers).
No block stopped working: every core device stays saturated (bpf_core_dc), the OTA's
mirror keeps 0.31 to 0.40 V of margin (ota_front_dc), the bias units stay within 0.7%
(bias_mirror_dc). The channel's band-pass without mismatch (bpf_ac, thd):

| crossing | f0 | Q | THD |
|---|---|---|---|
| A | 910 Hz | 1.45 | 0.61% |
| B | 1148 Hz | 1.50 | 0.53% |
| C | 1128 Hz | 1.47 | 0.37% |
| D | 928 Hz | 1.51 | 0.71% |

The block benches' own misses repeat there (these runs predate the rectifier's resized
zero, see fwr): idle IENV 3.9 to 6.6 pA, the rectifier's zero 6.3 to 8.3 ms from a rail, the low-pass 5.8 to 7.8 ms from VDD (fwr_tran, lpf_ac).
The block bench bpf_core_ac feeds the core fixed, not PTAT, currents, so its centre
frequency at the crossings (778 to 1211 Hz) is not the channel's.

## Channel

**The operating point landed on other dc solutions.** The core (its false state) and
the bias mirror (its bypass comparators) have more than one dc solution, and Newton
iteration found a dead bias state in some decks and mismatch samples (IREF pin at
0.03 V, VCP at 0.07 V). Nodesets near the valid state helped but did not cure it. The
channel benches now take their operating point from a 30 ms power-up transient
(`optran`), which lands where the chip would; the start-up bench uses 60 ms, so that
its reference state includes the rectifier's settled zero.

**The start-up runs started the bench's microphone filter at 0 V.** The off-chip 180 Hz
RC is the system's, not the channel's; left at 0 V it gave the OTA a 0.5 V step that
decayed over 4 ms and held every state invalid. The runs now set it to its dc value.

**The state-space bench took 11 minutes a corner** with the real bias mirror, whose 230
devices were solved at each of the grid's 7,400 points. It now uses bench lines (the
reference's PTAT current into unit diodes) and a 50 mV grid.

### First cut

**The channel's operating point did not converge.** Every gmin and source step failed,
and the fallback transient operating point came back with the bias lines near 0 V.
The gate-line filters of bias_mirror used off transistors of about 0.2 teraohm, so
the filtered lines were nearly floating nodes. Connecting the mirror's IIN output to
the core's input, and the core's output to the rectifier's servo, each broke
convergence. The filters were removed (see bias_mirror below), and the lines are now
the diode nodes themselves with 4 pF of decoupling each. The operating point then
converges by true gmin stepping at tt, ss_cold and ff_hot without nodesets.

**ngspice's default gmin inflated every picoampere figure.** The rectifier's idle
output read 10 to 20 pA with gmin at 1e-12 S, because each node leaks about 1.6 pA
through gmin at 1.6 V. The configuration sets gmin=1e-15 for every bench, and real
leakage comes from the junction areas of the devices.

**Start-up reference taken from a transient read a false state.** The start-up bench's
first transient started from its own `.ic` values (all zero), not from the operating
point, and settled at 285 nA of core output. The valid state is now taken from the
operating point, which `.ic` does not touch.

**The phase margin of a loop with lag past -180 degrees came out above 180.** The first
measure wrapped the phase into one turn, so the zero servo read 335 deg and the
elimination loop 221 deg where their lag at crossover is 205 and 319 deg. The phase is
now unwrapped from the start of the sweep and taken against the nearest whole turn
there, and a three-pole case in the tests checks a negative margin.

**The elimination loop needs a push to reach its trip point.** With 2 nA into V2 the
core absorbed it and V1 moved 2 mV; the pull-down takes over only above about 19 nA at
tt (a DC sweep of the pushing current). The stability bench pushes 30 nA.

**Two loops have no phase margin** (open). At its trip point the elimination loop
crosses over near 4.5 kHz, above the core's own poles near 1 kHz, and has -133 to
-141 deg. The rectifier's zero servo crosses over at 17 to 60 Hz with -30 to -55 deg.
Both were found once the phase was unwrapped (stab).

**uic kicked every node decoupled to the supply.** With uic the supply node started at
0 V and stepped to VDD at the first time point, so VCP and VCPC, decoupled to VDD,
jumped to about 2.5 V and took 4 ms to return. The start-up bench now starts the
supplies at their own value (0 V only for the supply ramp).

**compose read negative codes as subtraction.** `compose v values 0 -1 -1` gave a
shorter vector, so the start-up states went out of step. The state codes are now 0,
1 and 2.

## bias_mirror

**A pseudo-resistor whose gate follows its diode node conducts exponentially when the
line is far below that node**, so IREF drained into the line, the pin collapsed to
0.24 V and the bypasses, fed from the pin, starved. VCN then rose at only IREF/C.
Open in the kept design (round one): VCN settles in 3.4 to 4.0 ms and VCP not within
6 ms from VSS and after the ramp (bias_mirror_start). The later rounds tied the gate to
the line and made the bypasses current-limited (see the attempts above).

**A flipped voltage follower for VCNC settled in a diode state drawing 55 nA**, since
its output (0.6 V) sat above the feedback device's VGS. A plain follower with a sink and
a pull-down bypass against a replica is used.

**The bypass's ten-times output mirror multiplied its pfet mirror's leakage** into 64 pA
on VCN at ff_hot, a 3.9% unit error. A reference-current bleed on the mirror's nfet
diode cut it to 0.1%.

**The conversion diode cascoded from the filtered VCPC dragged VCP down** while VCPC
was high. Its cascode gate is on the unfiltered IIN diode node.

### First cut

**Narrow current copies gave 2 to 3.5 times their share** (a pfet of W = 1.25 at VCP),
through the kit's narrow-width effect. Every copy is now W = 5 (or 3.55) with L = 20
segments in series.

**Segmented copies conducted 10 to 20% more than their summed length implies**,
through the short-channel terms of each segment. The VCP diode was trimmed to W = 4.6,
the IIN diode to W = 3.55, and the VCNC and VCPC sources use five segments.

**The operating point failed at ss_cold with diodes of W = 0.42 to 0.5 um** at
nanoampere currents. Every device is now at least W = 1 um.

**The gate-line filters held the lines for seconds.** Antiparallel off nfets with 4 pF
gave corners of 0.06 Hz (ss_cold) to 2.3 Hz (ff_hot), so steps under about 0.4 V took
seconds to settle, the start-up states with the lines at a rail could not recover, and
the channel's operating point did not converge. The filters were removed. The price is
noise: IIN's noise density at 1 kHz rose from 0.069 to 0.34 pA/rtHz (bias_mirror_dc),
so design review R3 is open. A first-order filter below 100 Hz cannot slew a line from
a rail and settle to the 0.7 mV that 2% of I0 needs within 5 ms (its slew is
2 pi f n UT, about 25 V/s at 100 Hz), so the next filter must be fast for large errors
and linear near the line.

**The mirror had a zero-current state.** The VCNC source hangs on VCP, and VCP's
cascode hangs on VCNC, so with both lines at a rail (start-up state 9 and the supply
ramp) the reference diode's cascode stayed off, IREF rose to VDD and nothing came up in
10 ms. An nfet follower from VDD, gate on IREF and source on VCNC, now lifts VCNC while
IREF sits high and is off (VGS about -0.15 V) once the diode conducts. State 9 and the
ramp then reach the valid band in 8.6 ms at tt (startup), later than the 5 ms row
because of the core and the rectifier.

## ota_front

**The strong-inversion mirror went into triode at ff_hot's 10 mV trough**, where the
core's input sits at 0.334 V: its gate was at 0.86 V on ten W = 1 segments. The mirror
is three W = 3, L = 20 devices a side in moderate inversion, gate at 0.58 to 0.64 V; at
the trough its top device has 0.30 V across a 0.08 V saturation voltage (a channel
transient at ff_hot).

### First cut

**A W = 40, L = 4 pair gave gm 0.47 uA/V and VSG 0.92 V at 25 nA**, from the long pfet's
slope factor of about 2.0 and its body effect. The pair is W = 100, L = 1 (n about 1.5)
with its n-well on the tail. gm is 0.63 uA/V at a 50 nA tail, 12% under the plan's
0.72 uA/V, which assumed n = 1.34.

**The output offset is 0.41 nA** against the budget's 0.35 nA. It comes from the 0.26 V
difference between the pair's drain voltages through drain-voltage sensitivity at
L = 1. A W = 200, L = 0.5 pair gave 0.673 uA/V but 1.26 nA of offset, and was not kept.

## bpf_core

**The followers lost their phase margin on the unit cascodes** (28 to 35 deg with the
VCPC cascodes in place of the self-cascodes). LS1 and LS2 carry 24 um and 18 um MIM
capacitors: 50 to 61 deg over the corners. 30 and 22 um gave 60 to 77 deg but raised
THD to 0.8%.

**Rebalancing after a resize.** Each of the core's four translinear loops (the output
bias, ma1's input share, mb1's dc term and mc1 against ma2) shifts when one of its
devices changes density; a wider V2 follower alone put the output at 29 nA. The loops
were rebalanced by the widths of xmr0, xmsb, xmrb and xmd2 at tt, and every replica is
now made of the same unit devices as the device it copies.

**A MIM capacitor of 100 um a side broke the kit's capm.6 rule** (width under 40 um).
The replica filters are ten 30 um units each.

**The old rectifier's input took the core's output current.** Its class-AB node had so
high an impedance near the crossover that the cascode's output conductance carried a
third of the signal: the channel's gain was 0.66 of the core's. The class-A input of the
new rectifier restores it (peak gain 1.19 uA/V at tt on 1.18 uA/V of OTA gm).

**The p-well junctions cannot be in the drawn leaf** (Magic extracts no p-well to deep
n-well diode). The state nodes' junctions, at their drawn sizes (V1 535 um2, V2 255 um2),
are in the channel top. Magic does extract the wells' capacitance to VDD, so that part is
counted twice (about 0.1 pF on 144 pF). The other wells' leakage (IN, NSA, V1C, V2C,
ND2, NR0, VTH, VB2) is not modelled; those are low-impedance nodes fed by tens of nA.

### Layout

**The via stack drew nothing going down from metal4 or metal5 to metal2**, so every
capacitor floated and LVS saw 40 nets against 31. The stack orders its layers.

**Same-net metal2 drops 0.1 um apart broke m2.2.** The channel's stub placement keeps
its clearance whatever the net.

**A filter-column strap started below the top unit's via4 cuts (m5.3), and the
right-hand ring corner dummies were 0.5 um too wide**, which put their ties' via3
outside the VSS sheet. Both fixed.

**Magic counts metal4 over a MIM unit as coupling to metal3** (84 aF/um2, 4% a unit).
Small metal4 pads and one strap a net a column keep it down.

### First cut

**The operating point found a false 34 uA state.** The well-junction diodes were given
their area in um2, but the kit's diode subcircuit does not take the scale option. Area
and perimeter are now in m2 and m.

**Half-width pfet sources gave 7.4 nA instead of 5, and W = 17.5 gave 27 nA instead of
35**, through the narrow-width effect. Repeated unit devices or series pairs are used.

**The V1 copy follower mf1 fell into triode**, because its sink's gate sat too low. The
sink ms1 was narrowed to W = 0.5.

**ma2 and mc2 ran at 0.1 to 0.75 uA** because the diode chain on mc1's gate was
mis-sized. It is now two W = 125 diodes.

**HD2 was 2 to 3%.** The 0.8 pF loop capacitors cut the followers' gain at 1 kHz, and
the output device's slope did not match the state devices'. The loop capacitors are
8 fF, and the output device matches the state devices and is cascoded (0.69% THD on
bpf_core_ac).

**Q jumped to 3.3 with W = 80, L = 8 state devices**, from the large gate capacitance on
the weakly driven gate of mc1. The state devices are back at W = 40, L = 4.

**A pull-up on V2 did nothing.** In this nfet core the false state has V2 high and V1
low (0.76 V), the opposite of the pfet reference design. The elimination drives V2
down.

**A pfet pull-down stalled at V2 = 1.05 V** when its gate drive ran out. The pull-down
is an nfet (W = 0.42, L = 10) driven by a rail-to-rail current comparator.

**The gain and THD moved with the corner.** The pfet follower that lifted IN did not
track the nfets, so ma1 ran at 14 nA at ss_cold and 70 nA at ff_hot (block gain 2.85
and THD 6.6% at ff_hot), and most mismatch samples at ff_hot lost the valid bias
(f0 median 198 Hz). The lift is now two nfet diodes at a fixed 10 nA (a replica of
mf1 and a scaled ma1, each in its own p-well), returned out of IN by a cascoded unit
sink, over an L = 10 input diode. Block gain 1.07, 0.98 and 1.18 at tt, ss_cold and
ff_hot (bpf_core_ac). The lower gain raises the input-referred noise (next item).

**An L = 4 input diode gave 1.2% THD**, from drain-induced barrier lowering on a diode
whose drain moves with the signal; L = 20 gave 0.92%. L = 10 is used.

**THD at ff_hot stayed at 0.86 to 0.91%** with ma1 at the full input current. The
lift's ma1 copy is 1.1 times wider, so ma1 takes 0.8 of the input: 0.79% at ff_hot.
The core's input-referred noise rose from 71.8 to 103.8 uV at tt (noise) with that
lower gain; noise stays open.

**LS1 had 23 to 27 deg of phase margin**, as the 8 fF loop capacitor left the pole at
LS1_A next to the V1C pole. 160 fF fixed the margin but cost 0.3% of THD at ff_hot.
The V1 follower now runs at 30 nA (three copies of mf1), which lifts the V1C pole, with
340 fF on LS1_A and 160 fF on LS2_A.

**A W = 2 copy follower put the output at 40 nA instead of 35**, through the narrow-width
effect against the W = 1 replica. Parallel W = 1 copies are used.

**Two V2 followers at 10 nA made things worse** (a single pfet unit gives 1.7 times a
series pair, not 2): output 30 nA, THD 1.5%, LS2 33 deg. Reverted.

**The core sat dead for 4 ms after a start with valid lines.** VCP and VCPC jumped to
about 2.5 V at the first time step of the channel start-up bench and fell back at the
mirror's 5 nA. The core's pfet sources now hang on a local line (a unit pfet diode fed
by a cascoded VCN unit) with self-cascodes, so V1 is valid 0.5 ms after the start. The
jump itself was the bench's: with uic the supply node started at 0 V and stepped to
VDD through the lines' decoupling capacitors. The start-up bench now starts the
supplies at their own value.

**A V1 clamp in ope cut the block start-up from 4.7 to 3.0 ms at tt**, but the channel
start-up at ss_cold stopped with "timestep too small" in the V1 well diode in 7 of 11
runs. Reverted; ope is unchanged.

**A few mismatch samples show a narrow extra peak at 1.3 to 1.5 kHz** with 6 to 20
times the core's gain and the same operating point as good samples (tt samples 26
and 30, ff_hot 13 and 23 of the bpf_ac run). Its source is not found (open).

## ope

**A DC sweep hid the comparator's hysteresis**: both sweep directions tripped at the
same point, since the solver jumps between branches. A slow transient ramp of V1 shows
the 20 mV band (trip 69 to 77 mV under VTH, release at 49 mV over the corners).

## fwr

**The zero servo ran out of range on mismatch samples.** The fixed zero (three W = 5
units in series on VCN) carried 0.88 to 0.96 of the copy at the three corners, not the
0.8 its comment gave, and the trim can only add to the sink. The core's output current
spreads by 7.4% (one sigma) over the mismatch samples, and the copies follow it; on
samples with a low I0 the fixed zero alone sank more than the copy, the trim sat at its
floor and the eight cells' shortfall passed through the split into IENV. On 8 mismatch
samples (chan, function_mismatch) ss_cold samples 4 and 7 gave -3.07 and 7.95 dB of
selectivity with 1.76 and 1.94 nA of idle IENV.

The fixed zero is now two W = 3 units in series, 0.69 to 0.73 of the copy; the trim
copies and their diode are one W = 3 unit each and carry the rest (0.27 to 0.31); the
pair's tail is one unit in five segments (0.54 to 0.58 of the copy), so the servo
balances copies from 27% under to 23% over their nominal current, more than three sigma
of I0 each way; the capacitor stays at three units, crossover 235 to 290 Hz. The smaller
fixed zeros took gate area off VCN, and the bias line's share of the noise rose with it
(30.00 uV at tt against 29.93, trial 3 below); an 1800 um2 gate capacitor keeps the
rectifier's gate area on VCN at its former 3400 um2 (29.92 uV at tt). The ratios are
from an operating-point run of the channel rig that reads the ninth cell's devices, the
crossover from stab's ZERO loop, both outside CI. On the same samples selectivity is
15.5 to 17.0 dB at tt, 15.2 to 18.0 at ss_cold and 13.1 to 15.1 at ff_hot. The servo
nulls only its ninth cell: the eight cells' own mismatch leaves 14 to 621 pA of idle
IENV on the samples (idle_mismatch, stretch).

Trials came first (signoff sim of chan, bpf_ac, fwr_tran, startup, noise, stab and the
model at the corners named, outside CI):

1. Five W = 5 fixed units in series, W = 5 trim units, the tail in three segments (a
   trim range of 0.9 of the copy), seven capacitor units: every row held, but xmn's
   capacitance couples X into BM, the pair's reference, and the loop X, BM, pair, trim,
   X rang near 500 Hz at ss_cold (BM moved 1.8 times as far as ZERO_B): q on one tt
   sample fell from 1.47 to 1.32 and f0 without mismatch moved 0.7% (bpf_ac).
2. The same with the pair on its own replica of BM, off X: no ringing, but 0.2 nA tones
   rectified at 0.905 of ideal at ss_cold (0.966 before), the envelope on the model
   strayed 0.72 to 0.98 dB (0.19 to 0.33 before), and start-up from states 1 to 8 at
   ff_hot took about 0.8 ms longer. With five capacitor units, then W = 3 trim units,
   then three W = 3 fixed units, start-up was faster, but the envelope still strayed
   0.97 dB at ss_cold and 0.5 nA tones at 4 kHz rectified at 0.72 of ideal: the loop
   through BM had been lifting small tones.
3. Back at BM, three W = 3 fixed units (0.48 to 0.51 of the copy), the three-segment
   tail, five capacitor units: q and f0 over 30 samples at tt and ss_cold as before, but
   ff_hot sample 3 at 1217 Hz (1194 before), the model's core deck at 979 Hz at ss_cold
   (893 before) and noise 30.00 uV at tt. The loop through BM grows with the tail, which
   the wide trim range needed.
4. The kept sizes with four and with five capacitor units: fw_db 0.73 and 0.63 dB at
   ss_cold, but start-up slower in places (from state 10 at tt 9.6 ms with four, 9.4
   before; from states 1 to 8 at ff_hot 8.2 to 8.8 ms with five, 7.0 to 7.7 before).

In the kept design the tail, at 0.56 of the copy against 0.41 before, holds the loop
through BM to 1.4 times its former gain: over 30 samples at ff_hot f0 is 1078.5 to
1194.2 Hz and q 1.447 to 1.558 (as before), and the model's core deck gives 900.6 Hz at
ss_cold. The faster servo (235 to 290 Hz against 99 Hz at tt before) lifts fw_db to
0.77, 0.88 and 0.56 dB at tt, ss_cold and ff_hot (0.45, 0.37 and 0.32 before) against
+-1. Start-up is faster from every state: from states 1 to 8 IENV is valid after 6.1
to 6.8 ms at tt (9.0 to 9.8 before), 7.4 to 8.8 at ss_cold (none within 10 ms before)
and 5.7 to 6.1 at ff_hot (7.0 to 7.7); from the two states past the elimination
threshold after 4.3 to 6.1 ms (5.0 to 10).

**The servo sensing the half-wave outputs had no gain at idle**: both halves are
off there, and its path ran through picoampere mirrors with poles at a few hertz. The
servo balances a ninth, linear copy cell (class A).

**A replica built with eighth-density stacked cascodes was 70 pA off at ff_hot** (28 pA
idle). The ninth cell is identical to the other eight.

**Copies at 0.18 V under VCPC carried 13 pA of error** from the saturation knee. A local
cascode gate (IN shifted down by a follower) gives them 0.35 V.

**Large common-gate devices at the split node lost 55% at 4 kHz.** Single W = 1, L = 12
devices are used; 0.5 nA tones at 4 kHz still rectify at 0.77 to 0.81 of ideal
(fwr_tran), listed.

**Servo windup from the rails took more than 12 ms.** Clamps and two switches that drive
the servo node back when one side of its pair starves bring it to 5.8 to 7.2 ms
(fwr_tran, from VSS and from VDD, at the three corners).

**Trapezoidal ringing gave 80 to 240 pA of error on picoampere ammeters** in long runs;
the rectifier's benches integrate with gear.

### First cut

**The 1 kHz tone lost 20 to 60% in the rectifier.** The zero servo was too fast: a
full-current trim device into 20 pF put its corner near 2 kHz. A fixed pfet now carries
about 82% of I0, and the servo trims the rest through 1/16 copies.

**Idle output at ff_hot was 1.7 nA**, because the fixed pfet gave more than I0 there and
the trim cannot go negative. The fixed part was cut from 4.8 to 4 units.

**Small signals leaked into the supply** through the uncascoded fixed pfet's output
conductance. It is cascoded at VCPC.

**The mirror diodes were too slow at 100 pA** (time constants of 0.2 to 28 ms with
W*L = 100 um2). The rectifier's mirrors are 2 um x 2 um, so they break the W*L rule, as
the comments beside them say.

**The replica bias went to the rail**, since an L = 0.25 nfet's threshold lies far above
the L = 20 devices'. The replica is at L = 1 with its ratios set by measurement.

**The zero servo took 9 to 38 ms from a rail.** Its capacitor was charged only by the
1/16 copies. The capacitor is now 7.5 pF, and a clamp (an inverter on a replica of the
trim, driving three series nfets) pulls the servo node into its window at about 20 nA.
On the first version of fwr_tran, whose input was an ideal current present from t = 0,
IENV returned within its band in 3.9 ms at tt and 4.6 ms at ss_cold. With the core's
output modelled as a cascoded nfet sink whose current arrives over about 3.5 ms, it
takes 5.2 to 5.9 ms (fwr_tran, all three corners).

**A first-order servo lags a current that is still arriving.** Its error is about its
time constant times dI0/dt (260 pA at 4 ms in a debug run), so IENV cannot reach its
90 pA band within 3.5 ms while the core's output is still settling within its own 2%
band (700 pA). A servo time constant near 0.1 ms would put its zero inside the band.
Not fixed: it needs the core's output settled to about 0.25% by 3 ms, or a zero taken
from a replica of the core's output bias.

**Idle output at ff_hot was 7.6 pA**, from junction leakage on the servo node multiplied
by the servo copies. An off pfet (W = 8, L = 16) at the servo node now balances the
sinks' leakage, and the copy mirrors are longer (L = 16 and 4) to cut their floors.
Idle IENV is 4.2 pA at ff_hot (fwr_tran), still over 3 pA; the low-pass multiplies the
rectifier's 3.0 pA by 1.38.

**Narrow common-gate devices fixed small tones but broke ss_cold.** One W = 0.42 device
each side rectified 140 pA at 0.96 of the ideal mean at tt, but the operating point at
ss_cold failed, since nodes that carry femtoamperes at 0 C are singular at gmin 1e-15.
Not kept. The kept cell loses each half-cycle's charge on the input capacitance times
the input swing (about 0.36 V), so 140 pA tones rectify at 0.20 to 0.53 of the ideal
mean with the core's real output load (fwr_tran).

**A super-diode input (amplifier-held IN) settled with its amplifier unbiased.** The
sinking common-gate pfet needs IN at least 0.75 V, while the source side's diode sits
at VDD - 1.0 V, 0.62 V at ss_cold, so no IN fits both. Not fixed: 140 pA tones still
rectify at 0.44 to 0.72 of the ideal mean.

## lpf_smooth

**A differential-pair integrator shifts the mean of a full-wave input by -1.5 dB.** The
low-pass is an exact log-domain integrator with cascodes that give the translinear
devices equal drain voltages (gain 1.0 instead of 1.2 to 1.9).

**The state node falls from VDD at only nUT per time constant**, so the low-pass needs
4.9 to more than 10 ms from VDD (lpf_ac); a recovery device that stays off over the whole signal
range cannot speed it. Open (start-up).

**Its output floor is 3 to 5.5 pA**: at idle the state node sits where its own sink runs
out of headroom. Idle IENV is 3.9 to 6.6 pA against 3 (chan), listed.

### First cut

**Recovery from VC = VDD took 6.4 to 8.4 ms**, since only the 1 nA tail discharged the
capacitor node. Two stacked nfet diodes now clamp VC (off at the working VC).

**A translinear version with a tail loop oscillated and then burst at idle** (390 to
420 pA at tt), because at picoampere inputs the tail node would have to go below VSS.
It was reverted. The kept low-pass divides its tail as Iin/(Iin + Iout), so IENV is
0.85 of the rectifier's mean at 4.8 and 19 nA and about 1.0 at 0.14 nA (open).

## Channel model

**The OTA's transfer on the channel's own load read half its range.** The core's input
diode carries IIN plus the OTA's output, so the output stops at -IIN (-33.9 nA at tt) and
a tanh fitted there gave 66 nA and 60 mV (1.67 uA/V against 1.20 at the origin). The
sweep now runs on a second OTA whose output is held at the core's input voltage, the
tail is the one measured at each code, and the stop at -IIN is a term of the band-pass
model.

**DC sweeps crawled under the sign-off's simulator settings.** In the HSPICE
compatibility mode that signoff sets for every run, each point of a dc sweep of the OTA
or the low-pass went through gmin stepping: seven minutes of CPU for the OTA deck at
ss_cold, against 30 s without it. The OTA's transfer now comes from a 16 ms ramp of v_d
and the low-pass's from twelve input levels held 4 ms each, both as transients (5 and
10 s).

**The rectifier's fit traded offset for overlap.** Fitting the per-half means with free
offset and dead zone gave an offset of 7.3 nA, a dead zone of -7.3 nA and an idle of
-16 nA, which reproduce the means and mean nothing. The slow copy at 0.1 nA also lags the
input by 52 degrees, which moved charge from one half into the other. The halves are now
split at the output's own lag, the total of each amplitude weighs three times its split,
and the overlap may not exceed the smallest tone. At tt the fit gives 9 pA of offset, 9 pA
of dead zone and gains of 0.97 and 1.12, and the totals within 0.6% from 0.1 to 20 nA.

**The low-pass's gain is not constant.** IENV over its input is 1.07 at 0.1 nA and 0.99 at
20 nA, so a line fitted over the range put a 69 pA offset on the envelope at 0.1 mV. The
low-pass is modelled as a power law with an offset (exponent 0.987 at tt), fitted in
relative error.

**The state capacitance is more than the netlist's.** 80 MIM units of 1.818 pF and the
extracted wiring make 145.8 pF, but the node admittance at 50 to 200 kHz reads 149.2 and
148.4 pF (gate and junction capacitance). With the counted capacitance the model's f0
was 3% over the core's; with the node's, 0.25% at tt.

## Configuration register

**The first frame after power-up was dropped in simulation.** The count's clear was the
net RST_N & ~CSB, which makes no edge for a reset taken while CSB is high. CSB alone
clears the count, and a flop set by reset makes the next bit a frame's first (Yosys's
SystemVerilog front end takes one asynchronous load per register, so reset could not be
a second clear).

**The clock tree builder padded CSB with 272 delay buffers** (about 52 ns), balancing the
gates that take CSB as data, and detailed placement then failed (DPL-0036). The flow
builds the tree with -no_insertion_delay.

**CSB's falling edge sits on an SCLK edge** when both are constrained with one period, which
left a removal check of the count's clear with no budget (-0.03 ns at the slow corner).
A hold multicycle from CSB's fall to SCLK's rise stands on the protocol's half period.

## The register in the channel

**A reset held from time 0 never reached the RTL**: d_cosim hands the RTL its time-0 inputs
before the RTL's processes start, so a level at time 0 makes no edge and GAIN stayed
unknown. RST_N starts high and the power-on pulse comes after.

**An adc_bridge with a band between two thresholds gave two edges per clock edge** (0 to x,
x to 1), and a code-3 frame was rejected. The bridge has one threshold at half the supply.

**Icarus runs once in an ngspice process**, so a second analysis found the register with
no ports. The bench takes its operating point as the first point of its one transient.

**The gain step is 3.6 dB, not 4.1.** The tail steps by exactly 16/10, but the pair's gm
rises 1.52 times (1.20 to 1.83 uA/V, ota_front_dc and a copy at code 15), since the pair
leaves weak inversion at the higher tail.
