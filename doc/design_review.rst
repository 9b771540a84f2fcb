Design review
=============

The channel plan was reviewed three times before and during design: once on the first
plan (R1 to R12), once on the measured first cut (R13 to R20, with the three cases of a
second reading of the plan, C1 to C3) and once on the revised plan (R21 to R26). R27
to R31 are faults shown in the register, its co-simulation and the model while they were
built, each with the failing case that showed it. Each
row gives the failing case that was shown, its severity, what the design does about it
and the run that answers it. Severity is high where a row of the specification fails,
medium where a row passes only by chance or a check is blind, and low where a margin or
a figure of the documents is wrong. Figures in the last column are from the `.ci/run` of
2026-12-22 on commit e2918a4, before the rectifier's zero was resized (R33), whose own
figures are from the run of 2026-12-23 named in the README, unless a block bench or a
run outside CI is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - answered by
   * - R1
     - A pfet log-domain core stacks two pfet VSG of 0.80 to 1.02 V at ss and 0 C, so its
       sinks and level shifts have no headroom at 1.62 V.
     - high
     - The log-domain devices are nfet_01v8 in isolated p-wells; no stack holds more than
       one pfet VSG and two saturation voltages.
     - bpf_core_dc at the three corners: every core device saturated.
   * - R2
     - Five shot-noise branches, the input current source and a sink on the noise node sum
       to 13 to 16 uV against 12.
     - high
     - Noise is read through an ammeter on the core output and a CCVS in the bench; each
       block's share is printed.
     - noise at every corner: 29.9, 29.9 and 31.2 uV at tt, ss_cold and ff_hot against 12; open.
   * - R3
     - The bias diode's and the reference's noise reach the signal through the 3.5:1 input
       current copy.
     - high
     - Superseded by R13 and R23: filtered master lines, IIN in strong inversion on a
       filtered gate.
     - noise (bias share); bias_mirror_dc (IIN noise).
   * - R4
     - Noise budgeted at 27 C only; at 70 C shot noise is 7% higher.
     - medium
     - Noise is run at ff_hot and ss_cold as well.
     - noise at ff_hot: 31.2 uV, the worst corner; open with R2.
   * - R5
     - A slow low-pass and a fixed 50 pA IENV band need 5.7 to 8.6 ms from a rail.
     - high
     - Low-pass near 400 Hz with a rail clamp; the IENV band is 1% of the same run's
       10 mV envelope (R20).
     - startup at every corner: IENV last, 5.0 to 10 ms; lpf_ac: corner 336 to 554 Hz, 4.9 to 7.8 ms from VDD; open.
   * - R6
     - A folded input would put the OTA output at 0.1 to 0.2 V and starve its mirror.
     - medium
     - No fold: the OTA drives the core's input diode directly.
     - ota_front_dc.
   * - R7
     - The f0 error terms add to 26.5%; cap low at ff_hot reaches 1284 Hz.
     - high
     - f0 designed near 975 Hz at tt with the wiring counted; 80 units of 30 um a side.
     - bpf_ac, 30 samples a corner, on the extracted core: 846 to 1194 Hz; met.
   * - R8
     - A phase margin cannot be taken inside a leaf, nor inside its extraction.
     - high
     - Every linear local loop crosses a port pair joined in the top.
     - stab at every corner: LS1, LS2 and ZERO at 53 to 87 deg; met.
   * - R9
     - 10 pA of idle IENV on a 54 pA mean at 0.1 mV gives +1.3 dB of envelope error.
     - medium
     - Idle IENV at most 3 pA at every corner, leakage included.
     - chan (idle_pa): 4.2 to 6.7 pA against 3, the low-pass output floor; listed.
   * - R10
     - With small off-band tones a dead rectifier gives E near zero and an infinite
       selectivity.
     - high
     - Off-band tones at 10 mV; a non-positive envelope voids the run; E(1k) printed.
     - chan at every corner.
   * - R11
     - Twelve listed states with duplicates and a failed measure kept the last state's
       time.
     - medium
     - Exactly ten states; the ramp and the states past the elimination threshold print
       their own times; a state never valid prints the run length; a failed measure fails
       the run.
     - startup; the planted ope fault.
   * - R12
     - THD budgeted at 27 C; at 0 C the PTAT currents fall 9% while gm holds.
     - medium
     - THD run at ss_cold first (R25).
     - thd at ss_cold: 0.57% (0.63 at tt, 0.64 at ff_hot); met.
   * - R13
     - Bias generators, not the signal path, made most of the first cut's 104 uV: the core's
       own one-unit pfet line, the VCN diode, the replica branches and the reference.
     - high
     - One filtered nfet master line and a filtered pfet line made from it, with bypasses
       from the rails; every core current from units of those lines; the replica nodes
       held by 18 pF each.
     - noise shares at every corner: the bias mirror 8.6 to 9.1 uV (from 41.5); the core 28 to 29 uV; noise open.
   * - R14
     - gm of 0.57 uA/V on a 35 nA core modulates it by 23% at 10 mV, so the core's noise
       is referred through a small gain.
     - high
     - Nominal gain code 9 (tail 100 nA) in every bench but power, which runs code 15.
     - noise (29.9 uV at tt, from 104); thd at ss_cold 0.57%; power at code 15 0.976 uW; met except noise.
   * - R15
     - Followers and replicas of W*L 10 to 20 um2 and W under 2 um sit in the signal path.
     - medium
     - Every core device whose noise reaches a state node or IIN has W*L of 100 um2 or
       more and W of 2 um or more.
     - noise shares; the core netlist.
   * - R16
     - Q reached 25 in one mismatch sample: damping set by a difference of replica
       voltages.
     - high
     - Damping is a unit sink (2.5 units); the replicas are unit devices beside the devices
       they copy; Q's spread is printed.
     - bpf_ac, 30 samples a corner: Q 1.40 to 1.56 (1.4 +-20%); met.
   * - R17
     - The class-AB rectifier input jumps at each zero crossing (odd harmonics of 0.06 nA),
       and its zero servo has -30 to -55 deg and settles last.
     - high
     - Class-A held input, half-wave split after a mirror; see fwr.
     - thd 0.57 to 0.64%; stab ZERO 86 to 87 deg; startup: the zero still settles last (open).
   * - R18
     - The elimination loop at its trip point has no phase margin.
     - medium
     - Superseded by R22.
     - R22.
   * - R19 (C3)
     - A rectifier that passes one half-wave meets every row: the envelope halves at every
       tone, so selectivity and a fitted envelope do not move.
     - high
     - chan.fw_db: the envelope at 1 kHz against the mean of abs(i - mean(i)) of the core's
       own output, a project row within 1 dB; the fault that ties off one half.
     - chan.fw_db 0.32 to 0.45 dB at every corner; the planted fault fwr_half_tied_off fails it.
   * - R20 (C1)
     - Nodes released from VDD need 6.8 ms at 0.2 V/ms and the low-pass 15 ms; the IENV
       band was a fixed 90 pA.
     - high
     - Every state node has a device that is off near its valid value and pulls it off
       either rail; the IENV band is 1% of the same run's 10 mV envelope.
     - startup: the core's output within 2% after 2.4 to 4.5 ms from states 1 to 8 at every corner; IENV and the bias lines still late; open.
   * - R21 (C2)
     - A line filter below 260 Hz cannot settle to 0.77 mV in 1 ms, and a bypass fed by
       IREF slews too slowly.
     - high
     - Bypasses fed from the rails that let go near 10 mV; the line's tail runs in
       parallel with the core's ringing.
     - bias_mirror_start: VCN 3.4 to 4.0 ms, VCP not within 6 ms from VSS; startup states 9, 10 and the ramp 6.8 to 8.6 ms; open.
   * - R22
     - A stable linear corrector parks V1 at its threshold wherever the core's drift there
       points to the false state.
     - high
     - Comparator with about 20 mV of hysteresis, trip near VTH - 70 mV, below the 10 mV
       tone's 23 to 31 mV dip; one equilibrium with ope in; start-ups just past the trip
       and inside the hysteresis band.
     - statespace.n_equilibria = 1 at every corner (2 without ope, and with the planted pull-down fault); startup states trip and band: the core valid after 2.1 to 2.5 ms; the 10 mV tone dips V1 23 to 31 mV under VTH, short of the trip.
   * - R23
     - IIN's pfet line was unfiltered: 7.6 pA, 5.9 uV.
     - medium
     - IIN from a strong-inversion pfet on its own filtered gate.
     - bias_mirror_dc (IIN noise); noise shares.
   * - R24
     - The core's ringing was budgeted at tt; at ss_cold with cap high it takes 2.8 ms to
       1%.
     - medium
     - Start-up runs ss_cold first; one run with the mismatch seed of the highest Q.
     - startup at ss_cold: the core valid after 3.1 to 4.5 ms from states 1 to 8; the worst-Q seed run outside CI (ff_hot, mismatch sample 30, Q 1.56): the core valid after 2.1 to 2.8 ms from states 1 to 8, no later than without mismatch; IENV and the lines still late; open.
   * - R25
     - The core's THD target sat at tt's modulation; at 0 C m is 0.61.
     - medium
     - THD is run at ss_cold first.
     - thd at ss_cold: 0.57% (0.63 at tt, 0.64 at ff_hot); met.
   * - R26
     - The OTA's strong-inversion mirror goes into triode at ff_hot's 10 mV trough (input
       node 0.27 to 0.38 V).
     - medium
     - The mirror is three W=3 L=20 devices a side in moderate inversion: at ff_hot's trough
       (0.334 V) its top device has 0.30 V across a 0.08 V saturation voltage.
     - a transient at ff_hot of the channel with the 10 mV tone (OTA operating point).
   * - R27
     - The register's count was cleared on RST_N and not CSB as one net. A reset taken while
       CSB is high, the normal power-up, makes no edge on it, so the count stays unknown in
       simulation and the first frame after power-up is dropped (GAIN stays 9).
     - high
     - CSB alone clears the count; a flop set by reset marks the next bit as a frame's first.
     - cfg_tb: failures 0 over 10,280 checks; the unmended register gave 1. Planted fault cfg_reset_keeps_count fails logic_bench.
   * - R28
     - A frame with no SCLK edge (a glitch on CSB) applies the last eight bits again.
     - low
     - None: the value is the one GAIN already holds, so no code changes. The datasheet says so.
     - cfg_tb: short frames of 0 to 7 bits and SCLK bursts with CSB high, against the model.
   * - R29
     - The OTA's output stops at -IIN, where the core's input diode turns off (-33.9 nA at
       tt), so a tanh fitted on the channel's own load reads half the range and 1.4 times
       the gm.
     - medium
     - The model's OTA is fitted on a copy whose output is held at the core's input voltage,
       and the core's input stop at -IIN is a term of the band-pass model. Above about
       20 mV rms at 1 kHz the channel clips there.
     - model: gm 1.24 uA/V against 1.20 by ota_front_dc at tt; the envelope record to 30 mV (doc/model_records.md).
   * - R30
     - The rectifier's per-half means fit a family of nonsense parameters (an offset of 7 nA
       traded for 7 nA of overlap) that gives the same means, and a slow copy at small
       tones moves charge from one half into the other.
     - medium
     - The halves are split at the output's own lag, the totals weigh three times the
       split, and an overlap wider than the smallest tone is not allowed.
     - tests/test_model.py (known offset, dead zone and gains come back; a dead half gives g- = 0); model at three corners: offsets and dead zones of 9 to 10 pA.
   * - R31
     - d_cosim hands the RTL its time-0 inputs before its processes start, and an
       adc_bridge with two thresholds gives two edges per clock edge: a power-on reset held
       low from time 0 leaves GAIN unknown, and a frame is read twice.
     - medium
     - RST_N starts high and the reset pulse comes after; one threshold at half the supply.
     - cfg_cosim: codes 9 then 15 read back from the G pins at every corner, gain_step 3.57 to 3.73 dB (project row 3.4 to 4.1 dB).
   * - R32
     - The channel benches take their operating point where a 30 ms power-up transient
       leaves the channel, which is not yet the settled dc point: the rectifier's inner
       nodes and the bias mirror's filter nodes still drift by tens of mV there, and at tt
       q reads 1.0% higher after 45 ms and 1.55% higher at the dc solution (0.26% at
       ff_hot, 0.57% at ss_cold after 100 ms). Reordering the netlist's lines moved one
       mismatch sample's f0 by 0.13%.
     - low
     - None yet: the highest q over the samples, 1.56, stays under the 1.68 limit with these
       shifts. Shorter or coarser power-up transients moved f0 and q by 0.4 to 4.7% and
       were not taken; the duplicate transient that each bench ran for its own op was
       removed instead, with every figure unchanged.
     - bpf_ac runs outside CI with power-up transients of 10 to 200 ms and the dc solution at the three corners and on 8 mismatch samples a corner (build/optran).
   * - R33
     - Fixed zero above its copy on low-I0 mismatch samples, trim at its floor: ss_cold
       samples at -3.1 and 8.0 dB.
     - high
     - Fixed zero at 0.7 of the copy; wider trim and tail.
     - function_mismatch: 13.1 to 18.0 dB.
   * - R34
     - THD and 0.1 mV low end stated unconditionally: code 15 gives 1.04 to 1.23%; 0.1 mV
       fails 6 of 8 ss_cold samples.
     - low
     - Code 9 named; low end and idle marked without mismatch.
     - thd at code 15; idle_mismatch.
