startup: ten initial states and the supply ramp, no tone
.include benches/lib/rig.spice
vsrc src 0 dc 0.5

* initial states, set by alterparam before each run
.param ic_v1 = 0 ic_v2 = 0
.param ic_ota = 0 ic_zero = 0 ic_lpf = 0
.param ic_vcn = 0 ic_vcnc = 0 ic_vcp = 0 ic_vcpc = 0 ic_vb = 0
.ic v(xch.v1) = {ic_v1} v(opeb) = {ic_v2}
* the supplies start at their own value, so uic does not kick the nodes decoupled to them
.ic v(vdd) = {vdd0} v(vddr) = {vdd}
.ic v(xch.bpf_in) = {ic_ota} v(zeroa) = {ic_zero} v(xch.xlpf.vc) = {ic_lpf}
.ic v(iref) = {ic_vcn} v(xch.vcnc) = {ic_vcnc} v(xch.vcp) = {ic_vcp} v(xch.vcpc) = {ic_vcpc} v(xch.xbias.vb) = {ic_vb}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xch.v1) v(opeb) i(vout) i(vienv) v(xch.bpf_in) v(zeroa) v(xch.xlpf.vc) v(iref) v(xch.vcnc) v(xch.vcp) v(xch.vcpc) v(xch.xbias.vb) v(vdd)

* valid state: the operating point, which .ic does not touch
op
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
let nota = v(xch.bpf_in)
let nzero = v(zeroa)
let nlpf = v(xch.xlpf.vc)
let nvcn = v(iref)
let nvcnc = v(xch.vcnc)
let nvcp = v(xch.vcp)
let nvcpc = v(xch.vcpc)
let nvb = v(xch.xbias.vb)
let rail = v(vdd)
let niq_na = niq*1e9
let nenv_pa = nenv*1e12
echo "valid_v1 = $&nv1"
echo "valid_v2 = $&nv2"
echo "valid_iout_na = $&niq_na"
echo "valid_ienv_pa = $&nenv_pa"

* run state lives in the const plot, which every later plot sees
setplot const
let rv1 = op1.nv1
let rv2 = op1.nv2
let riq = op1.niq
let renv = op1.nenv
let rota = op1.nota
let rzero = op1.nzero
let rlpf = op1.nlpf
let rvcn = op1.nvcn
let rvcnc = op1.nvcnc
let rvcp = op1.nvcp
let rvcpc = op1.nvcpc
let rvb = op1.nvb
let rrail = op1.rail

* valid band: core output within 2%, v1 and v2 within 5 mV, ienv within 1% of its 10 mV rms value (9 nA)
let band_i = 0.02
let band_v = 5m
let band_env = 90p

* v1, v2, other state nodes, bias lines: 0 = ground, 1 = vdd, 2 = valid value
compose s_v1 values 0 1 1 1 0 0 1 0 2 2
compose s_v2 values 0 1 0 0 1 1 1 0 2 2
compose s_node values 0 1 0 1 0 1 0 1 2 2
compose s_bias values 2 2 2 2 2 2 2 2 0 1
let k = 0
while k < 11
  if k < 10
    let x1 = s_v1[k]*rrail
    if s_v1[k] > 1.5
      let x1 = rv1
    end
    let x2 = s_v2[k]*rrail
    if s_v2[k] > 1.5
      let x2 = rv2
    end
    let xo = s_node[k]*rrail
    let xz = xo
    let xl = xo
    if s_node[k] > 1.5
      let xo = rota
      let xz = rzero
      let xl = rlpf
    end
    let bn = s_bias[k]*rrail
    let bnc = bn
    let bp = bn
    let bpc = bn
    let bvb = bn
    if s_bias[k] > 1.5
      let bn = rvcn
      let bnc = rvcnc
      let bp = rvcp
      let bpc = rvcpc
      let bvb = rvb
    end
    alterparam vdd0 = $&rrail
  else
    let x1 = 0
    let x2 = 0
    let xo = 0
    let xz = 0
    let xl = 0
    let bn = 0
    let bnc = 0
    let bp = 0
    let bpc = 0
    let bvb = 0
    alterparam vdd0 = 0
  end
  alterparam ic_v1 = $&x1
  alterparam ic_v2 = $&x2
  alterparam ic_ota = $&xo
  alterparam ic_zero = $&xz
  alterparam ic_lpf = $&xl
  alterparam ic_vcn = $&bn
  alterparam ic_vcnc = $&bnc
  alterparam ic_vcp = $&bp
  alterparam ic_vcpc = $&bpc
  alterparam ic_vb = $&bvb
  reset
  tran 20u 10m 0 20u uic
  let ok_i = abs(i(vout) - riq) le band_i*abs(riq)
  let ok_v1 = abs(v(xch.v1) - rv1) le band_v
  let ok_v2 = abs(v(opeb) - rv2) le band_v
  let ok_env = abs(i(vienv) - renv) le band_env
  let ok = ok_i and ok_v1 and ok_v2 and ok_env
  let run = const.k + 1
  if const.k < 10
    wrdata startup_{$&run}.dat ok
  else
    wrdata startup_ramp.dat ok
  end
  setplot const
  let k = k + 1
end
.endc
.end
