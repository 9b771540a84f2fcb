fwr into lpf_smooth into env_load: idle, full-wave ratios, input swing and the zero's settling
.option abstol=1e-15 reltol=1e-4 gmin=1e-15
* gear: trapezoidal ringing on the pA output ammeter is larger than the idle current
.option method=gear
.param pk=0 fr=1k st=0 zic=0
vdd VDD 0 {vdd}
vddf VDDF 0 {vdd}
vddl VDDL 0 {vdd}

* bias lines from the channel's own mirror, fed by a bench PTAT reference
biref VDD IREFB i=10n*(temper+273.15)/300.15
xbias VDD 0 IREFB VCN VCNC VCP VCPC IINB bias_mirror
xiinl IINB IINB 0 0 sky130_fd_pr__nfet_01v8 w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58

* core output: cascoded sink of 3.5 units plus the tone; at start-up i0 arrives, within 2% by 3.5 ms
vsen IN INS 0
xcorec INS VCNC NCO 0 sky130_fd_pr__nfet_01v8 w=17.5 l=5 ad=5.075 as=5.075 pd=35.58 ps=35.58
xcore NCO VCN 0 0 sky130_fd_pr__nfet_01v8 w=17.5 l=20 ad=5.075 as=5.075 pd=35.58 ps=35.58
cw_core IN 0 20f
bsig INS 0 i=pk*sin(2*pi*fr*time)-st*35n*(temper+273.15)/300.15*exp(-time/0.9m)

xfwr VDDF 0 VCN VCNC VCP VCPC IN FOUT ZA ZA fwr
vfam FOUT LIN 0
xlpf VDDL 0 VCN VCNC VCP VCPC LIN LOUT lpf_smooth
vlam LOUT ENV 0
xload ENV env_load
.include lib/env_load.spice

* settling runs: the zero's state node and the input node start at a rail, everything else at its operating point
.ic v(ZA)={zic} v(IN)={zic}

.control
set num_threads=1

* idle, from a long run: the zero's loop and the output mirrors settle at pA
tran 10u 40m 0 10u
meas tran fm avg i(vfam) from=30m to=40m
meas tran em avg i(vlam) from=30m to=40m
let ip = em*1e12
let fp = fm*1e12
echo ienv_idle_pa = $&ip
echo fwr_idle_pa = $&fp
set fpa = $&fp
let rl = v(vdd)[0]
set railv = $&rl
destroy all

* tones: rectified mean against the mean of |i - mean(i)| of the input current, over whole periods
let pk = vector(5)
let fr = vector(5)
compose pk values 0.2n 5n 20n 0.5n 0.5n
compose fr values 1k 1k 1k 250 4k
let k = 0
while k < 5
  let a = pk[k]
  let f = fr[k]
  alterparam pk = $&a
  alterparam fr = $&f
  reset
  tran 5u 28m 0 5u
  meas tran fm avg i(vfam) from=20m to=28m
  meas tran im avg i(vsen) from=20m to=28m
  let dev = abs(i(vsen) - im)
  meas tran idl avg dev from=20m to=28m
  meas tran em avg i(vlam) from=20m to=28m
  let rt = fm/idl
  let re = em/idl
  if k = 0
    echo fwr_ratio_0p2 = $&rt
    echo ienv_ratio_0p2 = $&re
  end
  if k = 1
    echo fwr_ratio_5 = $&rt
    echo ienv_ratio_5 = $&re
  end
  if k = 2
    echo fwr_ratio_20 = $&rt
    echo ienv_ratio_20 = $&re
    meas tran vmax max v(in) from=20m to=28m
    meas tran vmin min v(in) from=20m to=28m
    let sw = (vmax - vmin)/2*1e3
    echo in_swing_mv_20 = $&sw
    meas tran sf avg i(vddf) from=20m to=28m
    meas tran sl avg i(vddl) from=20m to=28m
    let own = (-sf - im - fm)*1e9
    let ownl = (-sl - em)*1e9
    echo fwr_own_na_20 = $&own
    echo lpf_own_na_20 = $&ownl
  end
  if k = 3
    echo fwr_ratio_0p5_250 = $&rt
    echo ienv_ratio_0p5_250 = $&re
  end
  if k = 4
    echo fwr_ratio_0p5_4k = $&rt
    echo ienv_ratio_0p5_4k = $&re
  end
  destroy all
  let k = k + 1
end

* the zero from each rail with i0 arriving: time after which the fwr output stays within 0.12 nA of idle
alterparam pk = 0
alterparam st = 1
foreach z 0 1
  let vr = $z*$railv
  alterparam zic = $&vr
  reset
  tran 10u 12m 0 10u
  let fe = abs(i(vfam) - $fpa*1e-12)
  let n = length(fe)
  let j = n - 1
  while j > 0
    if fe[j] > 120p
      break
    end
    let j = j - 1
  end
  let tf = time[j]*1e3
  if $z = 0
    echo t_zero_ms_0 = $&tf
  else
    echo t_zero_ms_vdd = $&tf
  end
  destroy all
end
.endc
.end
