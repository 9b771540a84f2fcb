startup: ten initial states, the supply ramp and two states just past the elimination threshold, no tone
.include benches/lib/rig.spice
.param tone = 0
vsrc src 0 dc 0.5 sin(0.5 {tone} 1k 0 0 0)

* initial states, set by alterparam before each run
.param ic_v1 = 0 ic_v2 = 0
.param ic_ota = 0 ic_ls1 = 0 ic_ls2 = 0 ic_zero = 0 ic_lpf = 0
.param ic_vcn = 0 ic_vcnc = 0 ic_vcp = 0 ic_vcpc = 0 ic_vb1 = 0 ic_vb2 = 0
.ic v(xch.v1) = {ic_v1} v(opeb) = {ic_v2}
* each run starts from the dc solution with the listed nodes held, so the nodes not listed sit where
* the held ones put them; the microphone and its off-chip rc are settled before the channel starts
* (their 0.9 ms is the system's)
.ic v(vdd) = {vdd0} v(vddr) = {vdd} v(vinp) = 0.5 v(vinn) = 0.5
.ic v(xch.bpf_in) = {ic_ota} v(ls1a) = {ic_ls1} v(ls2a) = {ic_ls2} v(zeroa) = {ic_zero} v(xch.xlpf.vc) = {ic_lpf}
.ic v(xch.vcn) = {ic_vcn} v(xch.vcnc) = {ic_vcnc} v(xch.vcp) = {ic_vcp} v(xch.vcpc) = {ic_vcpc}
.ic v(xch.xcore.vb1) = {ic_vb1} v(xch.xcore.vb2) = {ic_vb2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* valid state: the operating point, which .ic does not touch
* the operating point is where a 60 ms power-up transient leaves the channel: Newton iteration
* alone can land on one of the other dc solutions of the core and the bias mirror
optran 0 0 0 20u 60m 0
op
optran 1 1 1 100n 10u 0
let op_v1 = v(xch.v1)
let op_v2 = v(opeb)
let op_iout_na = i(vout)*1e9
echo "op_v1 = $&op_v1"
echo "op_v2 = $&op_v2"
echo "op_iout_na = $&op_iout_na"
let nv1 = v(xch.v1)
let nv2 = v(opeb)
let niq = i(vout)
let nenv = i(vienv)
let nvth = v(xch.vth)
let nota = v(xch.bpf_in)
let nls1 = v(ls1a)
let nls2 = v(ls2a)
let nzero = v(zeroa)
let nlpf = v(xch.xlpf.vc)
let nvcn = v(xch.vcn)
let nvcnc = v(xch.vcnc)
let nvcp = v(xch.vcp)
let nvcpc = v(xch.vcpc)
let nvb1 = v(xch.xcore.vb1)
let nvb2 = v(xch.xcore.vb2)
let rail = v(vdd)
let niq_na = niq*1e9
let nenv_pa = nenv*1e12
echo "valid_v1 = $&nv1"
echo "valid_v2 = $&nv2"
echo "valid_vth = $&nvth"
echo "valid_iout_na = $&niq_na"
echo "valid_ienv_pa = $&nenv_pa"

* run state lives in the const plot, which every later plot sees
setplot const
let rv1 = op1.nv1
let rv2 = op1.nv2
let riq = op1.niq
let renv = op1.nenv
let rvth = op1.nvth
let rota = op1.nota
let rls1 = op1.nls1
let rls2 = op1.nls2
let rzero = op1.nzero
let rlpf = op1.nlpf
let rvcn = op1.nvcn
let rvcnc = op1.nvcnc
let rvcp = op1.nvcp
let rvcpc = op1.nvcpc
let rvb1 = op1.nvb1
let rvb2 = op1.nvb2
let rrail = op1.rail
let band_i = 0.02
let band_v = 5m

* the envelope's scale: mean ienv over the last 8 ms of 20 at 10 mV rms, 1 kHz, started from the valid state
alterparam ic_v1 = $&rv1
alterparam ic_v2 = $&rv2
alterparam ic_ota = $&rota
alterparam ic_ls1 = $&rls1
alterparam ic_ls2 = $&rls2
alterparam ic_zero = $&rzero
alterparam ic_lpf = $&rlpf
alterparam ic_vcn = $&rvcn
alterparam ic_vcnc = $&rvcnc
alterparam ic_vcp = $&rvcp
alterparam ic_vcpc = $&rvcpc
alterparam ic_vb1 = $&rvb1
alterparam ic_vb2 = $&rvb2
alterparam tone = 14.142m
reset
save i(vienv)
tran 10u 20m
meas tran env10 avg i(vienv) from=12m to=20m
let env10_pa = (env10 - const.renv)*1e12
echo "env10_pa = $&env10_pa"
setplot const
let renvband = 0.01*(tran1.env10 - renv)
alterparam tone = 0
save v(xch.v1) v(opeb) i(vout) i(vienv)


* states 1 to 10 of the table, then the ramp (11), then v1 past the trip (12) and in the hysteresis band (13), v2 at vdd
* codes: 0 ground, 1 vdd, 2 valid value, 3 vth less 80 mV, 4 vth less 60 mV
compose s_v1 values 0 1 1 1 0 0 1 0 2 2 0 3 4
compose s_v2 values 0 1 0 0 1 1 1 0 2 2 0 1 1
compose s_node values 0 1 0 1 0 1 0 1 2 2 0 2 2
compose s_bias values 2 2 2 2 2 2 2 2 0 1 0 2 2
let k = 0
while k < 13
  let x1 = s_v1[k]*rrail
  if s_v1[k] > 1.5
    let x1 = rv1
  end
  if s_v1[k] > 2.5
    let x1 = rvth - 0.08
  end
  if s_v1[k] > 3.5
    let x1 = rvth - 0.06
  end
  let x2 = s_v2[k]*rrail
  if s_v2[k] > 1.5
    let x2 = rv2
  end
  let xo = s_node[k]*rrail
  let xs1 = xo
  let xs2 = xo
  let xz = xo
  let xl = xo
  if s_node[k] > 1.5
    let xo = rota
    let xs1 = rls1
    let xs2 = rls2
    let xz = rzero
    let xl = rlpf
  end
  let bn = s_bias[k]*rrail
  let bnc = bn
  let bp = bn
  let bpc = bn
  let bb1 = bn
  let bb2 = bn
  if s_bias[k] > 1.5
    let bn = rvcn
    let bnc = rvcnc
    let bp = rvcp
    let bpc = rvcpc
    let bb1 = rvb1
    let bb2 = rvb2
  end
  let sup = rrail
  if k = 10
    let sup = 0
  end
  alterparam vdd0 = $&sup
  alterparam ic_v1 = $&x1
  alterparam ic_v2 = $&x2
  alterparam ic_ota = $&xo
  alterparam ic_ls1 = $&xs1
  alterparam ic_ls2 = $&xs2
  alterparam ic_zero = $&xz
  alterparam ic_lpf = $&xl
  alterparam ic_vcn = $&bn
  alterparam ic_vcnc = $&bnc
  alterparam ic_vcp = $&bp
  alterparam ic_vcpc = $&bpc
  alterparam ic_vb1 = $&bb1
  alterparam ic_vb2 = $&bb2
  reset
  tran 20u 10m 0 20u
  let ok_i = abs(i(vout) - riq) le band_i*abs(riq)
  let ok_v1 = abs(v(xch.v1) - rv1) le band_v
  let ok_v2 = abs(v(opeb) - rv2) le band_v
  let ok_env = abs(i(vienv) - renv) le renvband
  let ok = ok_i and ok_v1 and ok_v2 and ok_env
  let run = const.k + 1
  let iout = i(vout)
  let ienv = i(vienv)
  if const.k < 10
    wrdata startup_{$&run}.dat ok ok_i ok_v1 ok_v2 ok_env
    wrdata startup_wave_{$&run}.dat iout ienv
  end
  if const.k = 10
    wrdata startup_ramp.dat ok ok_i ok_v1 ok_v2 ok_env
    wrdata startup_wave_ramp.dat iout ienv
  end
  if const.k = 11
    wrdata startup_trip.dat ok ok_i ok_v1 ok_v2 ok_env
  end
  if const.k = 12
    wrdata startup_band.dat ok ok_i ok_v1 ok_v2 ok_env
  end
  setplot const
  let k = k + 1
end
.endc
.end
