cfg_cosim: the configuration register's RTL setting the gain code of the channel through its G pins
* the channel rig of the other benches, with the register in place of the gain sources
.include benches/lib/rig_channel.spice

* tone: 2.5 mV rms at 1 kHz from the start
vsrc src 0 dc 0.5 sin(0.5 3.5355m 1k 0 0 0)

* register pins from the bench, 5 ns edges; the frame, and the envelope windows of whole periods
* either side of it, each ten periods after the code it measures took effect
.param tframe = 15m
.param edge = 5n
.csparam tframe = {tframe}
.csparam settle = 10m
.csparam window = 5m
* d_cosim hands the RTL its inputs before the RTL's processes start, so a level at time 0 makes
* no edge: RST_N starts high, as pulled up, and the power-on reset pulse comes after
vrst rst_n 0 pwl(0 {vdd} 1u {vdd} {1u + edge} 0 5u 0 {5u + edge} {vdd})
vcsb csb 0 pwl(0 {vdd} {tframe} {vdd} {tframe + edge} 0 {tframe + 8.5u} 0 {tframe + 8.5u + edge} {vdd})
* frame 0x0f: address 0, code 15, msb first; sdi moves on sclk falling
vsdi sdi 0 pwl(0 0 {tframe + 4u} 0 {tframe + 4u + edge} {vdd} {tframe + 8u} {vdd} {tframe + 8u + edge} 0)
vsclk sclk 0 pwl(0 0
+ {tframe + 0.5u} 0 {tframe + 0.5u + edge} {vdd} {tframe + 1u} {vdd} {tframe + 1u + edge} 0
+ {tframe + 1.5u} 0 {tframe + 1.5u + edge} {vdd} {tframe + 2u} {vdd} {tframe + 2u + edge} 0
+ {tframe + 2.5u} 0 {tframe + 2.5u + edge} {vdd} {tframe + 3u} {vdd} {tframe + 3u + edge} 0
+ {tframe + 3.5u} 0 {tframe + 3.5u + edge} {vdd} {tframe + 4u} {vdd} {tframe + 4u + edge} 0
+ {tframe + 4.5u} 0 {tframe + 4.5u + edge} {vdd} {tframe + 5u} {vdd} {tframe + 5u + edge} 0
+ {tframe + 5.5u} 0 {tframe + 5.5u + edge} {vdd} {tframe + 6u} {vdd} {tframe + 6u + edge} 0
+ {tframe + 6.5u} 0 {tframe + 6.5u + edge} {vdd} {tframe + 7u} {vdd} {tframe + 7u + edge} 0
+ {tframe + 7.5u} 0 {tframe + 7.5u + edge} {vdd} {tframe + 8u} {vdd} {tframe + 8u + edge} 0)

* the register: its RTL in Icarus through d_cosim, ports in declaration order, vectors msb first
* one threshold at mid-supply: a band of unknown between two would give the RTL two edges per clock edge (0 to x, x to 1)
abridge_in [rst_n csb sclk sdi] [d_rst_n d_csb d_sclk d_sdi] pins_in
.model pins_in adc_bridge in_low = {vdd/2} in_high = {vdd/2}
aregister [d_rst_n d_csb d_sclk d_sdi] [d_g3 d_g2 d_g1 d_g0] register
.model register d_cosim simulation = "ivlng" sim_args = ["incus_cfg.vvp"]
abridge_out [d_g3 d_g2 d_g1 d_g0] [g3 g2 g1 g0] pins_out
.model pins_out dac_bridge out_low = 0 out_high = {vdd} out_undef = {vdd/2} t_rise = 3n t_fall = 3n

.control
set num_threads=1
* the register's RTL, compiled into this run's folder before d_cosim loads it at the start of the run
* (a semicolon ends a control line, so one shell line each)
shell rm -f incus_cfg.vvp
shell iverilog -g2012 -Wall -o incus_cfg.vvp $ROOT/rtl/incus_cfg.sv
* the operating point is where a 30 ms power-up transient leaves the channel: Newton iteration
* alone can land on one of the other dc solutions of the core and the bias mirror.
* it is taken inside the one transient: Icarus runs once in a process, and the second analysis
* of a deck finds the register with no ports
optran 0 0 0 20u 30m 0
save i(vienv) i(vout) v(xch.v1) v(opeb) v(g0) v(g1) v(g2) v(g3) v(vdd)
* to the end of the second window
tran 5u 30m 0 5u

* operating point: the run's first point, G pins at code 0, where d_cosim holds them until the RTL drives them
let op_v1 = v(xch.v1)[0]
let op_v2 = v(opeb)[0]
let op_iout_na = i(vout)[0]*1e9
echo "op_v1 = $&op_v1"
echo "op_v2 = $&op_v2"
echo "op_iout_na = $&op_iout_na"

* one sample each 5 us from here on
let ienv = i(vienv)
set wr_singlescale
set wr_vecnames
linearize ienv g0 g1 g2 g3 vdd
wrdata cfg_cosim.dat ienv g0 g1 g2 g3
let first_before = floor((tframe - window)/5u + 0.5)
let first_after = floor((tframe + settle)/5u + 0.5)
let span = floor(window/5u + 0.5) - 1

* envelope over whole periods
let env_before_na = mean(ienv[first_before, first_before + span])*1e9
let env_after_na = mean(ienv[first_after, first_after + span])*1e9

* code on the G pins in each window: every pin at a static level throughout, high above half the supply
let supply = vdd[0]
let code_before = 0
let code_after = 0
let weight = 1
let static = 1
let driven = 0
foreach pin g0 g1 g2 g3
  let level = $pin
  let before = level[first_before, first_before + span]
  let after = level[first_after, first_after + span]
  let static = static*((vecmax(before) lt 0.1*supply) + (vecmin(before) gt 0.9*supply))
  let static = static*((vecmax(after) lt 0.1*supply) + (vecmin(after) gt 0.9*supply))
  let driven = driven + (vecmax(level) gt supply/2)
  let code_before = code_before + weight*(vecmin(before) gt supply/2)
  let code_after = code_after + weight*(vecmin(after) gt supply/2)
  let weight = 2*weight
end

* no figures unless the register drove the pins to static codes and the envelope is there to compare
if static*(driven gt 0)*(env_before_na gt 0)*(env_after_na gt 0)
  let gain_step_db = 20*log10(env_after_na/env_before_na)
  echo "code_before = $&code_before"
  echo "code_after = $&code_after"
  echo "env_before_na = $&env_before_na"
  echo "env_after_na = $&env_after_na"
  echo "gain_step_db = $&gain_step_db"
else
  echo "cfg_cosim: no figures: static levels $&static, pins driven $&driven, envelopes $&env_before_na and $&env_after_na nA"
end
.endc
.end
