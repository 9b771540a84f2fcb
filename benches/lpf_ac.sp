lpf_smooth: corner and dc gain at 2 nA, mean of full-wave tones, idle, settling from each rail
.option abstol=1e-15 reltol=1e-4 gmin=1e-15
.option method=gear
.param vcic=0 pk=0 idc=2n
vdd VDD 0 {vdd}

* bias lines from the channel's own mirror, fed by a bench PTAT reference
biref VDD IREFB i=10n*(temper+273.15)/300.15
xbias VDD 0 IREFB VCN VCNC VCP VCPC IINB bias_mirror
xiinl IINB IINB 0 0 sky130_fd_pr__nfet_01v8 w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58

* input: dc plus an ideal full-wave rectified 1 kHz tone, unit ac
iin 0 LIN dc {idc} ac 1
bfw 0 LIN i=pk*abs(sin(2*pi*1k*time))
xlpf VDD 0 VCN VCNC VCP VCPC LIN LOUT lpf_smooth
vlam LOUT ENV 0
xload ENV env_load
.include lib/env_load.spice
.ic v(xlpf.VC)={vcic}

.control
set num_threads=1
op
let rl = v(vdd)
set railv = $&rl
ac dec 40 1 100k
let g = mag(i(vlam))
meas ac gdc find g at=1
let g3 = gdc/sqrt(2)
meas ac fc_hz when g=g3 fall=1
echo dc_gain = $&gdc
destroy all

* full-wave tones: mean of ienv against the mean of the input, 8 whole periods
alterparam idc = 0
let pk = vector(4)
compose pk values 0 0.2n 5n 20n
let k = 0
while k < 4
  let a = pk[k]
  alterparam pk = $&a
  reset
  tran 5u 20m 0 5u
  meas tran em avg i(vlam) from=12m to=20m
  let ratio = em/(2/pi*a + 1e-30)
  if k = 0
    let ep = em*1e12
    echo ienv_idle_pa = $&ep
  end
  if k = 1
    echo mean_ratio_0p2 = $&ratio
  end
  if k = 2
    echo mean_ratio_5 = $&ratio
  end
  if k = 3
    echo mean_ratio_20 = $&ratio
  end
  destroy all
  let k = k + 1
end

* settling from each rail of vc at 2 nA: time after which ienv stays within 1% of its final value
alterparam pk = 0
alterparam idc = 2n
foreach rv 0 1
  let vv = $rv*$railv
  alterparam vcic = $&vv
  reset
  tran 5u 10m 0 5u
  meas tran ifin avg i(vlam) from=8m to=10m
  let er = abs(i(vlam)/ifin - 1)
  let n = length(er)
  let j = n - 1
  while j > 0
    if er[j] > 0.01
      break
    end
    let j = j - 1
  end
  let ts = time[j]*1e3
  if $rv = 0
    echo t_settle_ms_0 = $&ts
  else
    echo t_settle_ms_vdd = $&ts
  end
  destroy all
end

* the same with an idle input: time after which ienv stays within 0.12 nA of its idle value
alterparam idc = 0
reset
tran 5u 20m 0 5u
meas tran iid avg i(vlam) from=15m to=20m
let iip = iid*1e12
set iids = $&iip
destroy all
foreach rv 0 1
  let vv = $rv*$railv
  alterparam vcic = $&vv
  reset
  tran 5u 10m 0 5u
  let er = abs(i(vlam) - $iids*1e-12)
  let n = length(er)
  let j = n - 1
  while j > 0
    if er[j] > 120p
      break
    end
    let j = j - 1
  end
  let ts = time[j]*1e3
  if $rv = 0
    echo t_idle_ms_0 = $&ts
  else
    echo t_idle_ms_vdd = $&ts
  end
  destroy all
end
.endc
.end
