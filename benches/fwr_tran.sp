fwr into lpf_smooth into env_load: rectified mean and envelope at four tone levels
.option abstol=1e-15 reltol=1e-4 gmin=1e-15
.param pk=0 fr=1k st=0 zic=0 vcic=0 inic=0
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
* core output: cascoded sink of 3.5 units plus the tone; at start-up i0 arrives, within 2% by 3.5 ms
xcorec IN VCNC NCO 0 sky130_fd_pr__nfet_01v8 w=17.5 l=5 ad=5.075 as=5.075 pd=35.58 ps=35.58
xcore NCO VCN 0 0 sky130_fd_pr__nfet_01v8 w=17.5 l=20 ad=5.075 as=5.075 pd=35.58 ps=35.58
cw_core IN 0 20f
bsig IN 0 i=pk*sin(2*pi*fr*time)-st*35n*(temper+273.15)/300.15*exp(-time/0.9m)
xfwr VDD 0 VCN VCNC VCP VCPC IN FOUT ZL ZL fwr
* state nodes: operating point for the tones, a rail for the start-up runs (uic)
.ic v(ZL)={zic} v(xlpf.VC)={vcic} v(IN)={inic}
vfam FOUT LIN 0
xlpf VDD 0 VCN VCNC VCP VCPC LIN LOUT lpf_smooth
vlam LOUT ENV 0
xload ENV env_load
.include lib/env_load.spice
.control
set num_threads=1
op
let z0 = v(ZL)
let c0 = v(xlpf.VC)
let i0 = v(IN)
let rl = v(VDD)
setplot const
let rail = op1.rl
setplot op1
alterparam zic = $&z0
alterparam vcic = $&c0
alterparam inic = $&i0
destroy all
let pk = vector(6)
let fr = vector(6)
compose pk values 0 0.14n 4.8n 19n 0.45n 0.45n
compose fr values 1k 1k 1k 1k 250 4k
let k = 0
while k < 6
  let a = pk[k]
  let f = fr[k]
  alterparam pk = $&a
  alterparam fr = $&f
  reset
  tran 5u 20m 0 10u
  meas tran fm avg i(vfam) from=12m to=20m
  meas tran em avg i(vlam) from=12m to=20m
  let fm_na = fm*1e9
  let em_na = em*1e9
  if k = 0
    let ip = em*1e12
    echo ienv_idle_pa = $&ip
    set ipa = $&ip
    let fp = fm*1e12
    echo fwr_idle_pa = $&fp
    set fpa = $&fp
  else
    let rt = fm/(2/pi*a)
    if k = 1
      echo fwr_mean_na_0p14 = $&fm_na
      echo fwr_ratio_0p14 = $&rt
      echo ienv_na_0p14 = $&em_na
    end
    if k = 2
      echo fwr_mean_na_4p8 = $&fm_na
      echo fwr_ratio_4p8 = $&rt
      echo ienv_na_4p8 = $&em_na
    end
    if k = 3
      echo fwr_mean_na_19 = $&fm_na
      echo fwr_ratio_19 = $&rt
      echo ienv_na_19 = $&em_na
    end
    if k = 4
      echo fwr_mean_na_0p45_250 = $&fm_na
      echo fwr_ratio_0p45_250 = $&rt
      echo ienv_na_0p45_250 = $&em_na
    end
    if k = 5
      echo fwr_mean_na_0p45_4k = $&fm_na
      echo fwr_ratio_0p45_4k = $&rt
      echo ienv_na_0p45_4k = $&em_na
    end
  end
  destroy all
  let k = k + 1
end
* start-up: servo, state and input nodes from each rail, the core sink arriving
alterparam pk = 0
alterparam st = 1
foreach z 0 1
  let vr = $z*const.rail
  alterparam zic = $&vr
  alterparam vcic = $&vr
  alterparam inic = $&vr
  reset
  tran 10u 10m 0 10u uic
  let ie = i(vlam)
  let er = abs(ie - $ipa*1e-12)
  let n = length(er)
  let j = n - 1
  while j > 0
    if er[j] > 90p
      break
    end
    let j = j - 1
  end
  let ts = time[j]*1e3
  let fe = abs(i(vfam) - $fpa*1e-12)
  let j = n - 1
  while j > 0
    if fe[j] > 90p
      break
    end
    let j = j - 1
  end
  let tf = time[j]*1e3
  if $z = 0
    echo t_zero_fwr_ms_0 = $&tf
  else
    echo t_zero_fwr_ms_vdd = $&tf
  end
  if $z = 0
    echo t_zero_ms_0 = $&ts
  else
    echo t_zero_ms_vdd = $&ts
  end
  destroy all
end
.endc
.end
