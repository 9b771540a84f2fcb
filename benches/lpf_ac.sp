lpf_smooth: current gain and corner at 2 na, and settling from a rail state
.option abstol=1e-15 reltol=1e-4 gmin=1e-15
.param vcic=0
vdd VDD 0 {vdd}
* bias lines: ptat 10 na into unit diodes
biref_n VDD VCN i=10n*(temper+273.15)/300.15
xbn VCN VCN 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
biref_p VCP 0 i=10n*(temper+273.15)/300.15
xbp VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
biref_nc VDD VCNC i=10n*(temper+273.15)/300.15
xbnc VCNC VCNC 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
biref_pc VCPC 0 i=10n*(temper+273.15)/300.15
xbpc VCPC VCPC VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* input: 2 na dc, unit ac
iin 0 LIN dc 2n ac 1
xlpf VDD 0 VCN VCNC VCP VCPC LIN LOUT lpf_smooth
vlam LOUT ENV 0
xload ENV env_load
.include lib/env_load.spice
.control
set num_threads=1
ac dec 40 1 100k
let g = mag(i(vlam))
meas ac gdc find g at=1
let g3 = gdc/sqrt(2)
meas ac fc_hz when g=g3 fall=1
echo dc_gain = $&gdc
destroy all
* step from both rails of the state node: hold vc at the rail for the op, then release
let tw = 0
foreach rv 0 1
  if $rv = 0
    alterparam vcic = 0
  else
    alterparam vcic = 1
  end
  reset
  tran 5u 15m 0 10u
  let ie = i(vlam)
  meas tran ifin avg ie from=13m to=15m
  let er = abs(ie/ifin - 1)
  let n = length(er)
  let j = n - 1
  while j > 0
    if er[j] > 0.01
      break
    end
    let j = j - 1
  end
  let ts = time[j]*1e3
  echo t_settle_ms_from_$rv = $&ts
  if ts > tw
    let tw = ts
  end
  destroy tran1
end
echo t_settle_ms = $&tw
.endc
.ic v(xlpf.VC)={vcic*vdd}
.end
