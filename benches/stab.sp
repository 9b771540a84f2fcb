stab: loop gain of every linear local loop by Tian's method at its port pair
.include benches/lib/rig.spice
vsrc src 0 dc 0.5
* current injection at each probe's driving side
ii_ls1 0 ls1a dc 0 ac 0
ii_ls2 0 ls2a dc 0 ac 0
ii_zero 0 zeroa dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the operating point is where a 30 ms power-up transient leaves the channel: Newton iteration
* alone can land on one of the other dc solutions of the core and the bias mirror
optran 0 0 0 20u 30m 0
* each ac analysis keeps its operating point as a plot, op1 for the first, in place of a
* separate op that would run the power-up transient once more
option keepopinfo

* loop ls1: voltage then current injection, T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2))
alter vp_ls1 acmag = 1
ac dec 20 0.01 100meg
alter vp_ls1 acmag = 0
alter ii_ls1 acmag = 1
ac dec 20 0.01 100meg
alter ii_ls1 acmag = 0
let t = -1/(1 - 1/(2*(ac1.i(vp_ls1)*v(ls1a) - ac1.v(ls1a)*i(vp_ls1)) + ac1.v(ls1a) + i(vp_ls1)))
let re_t = real(t)
let im_t = imag(t)
wrdata stab_ls1.dat re_t im_t

* loop ls2: voltage then current injection, T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2))
alter vp_ls2 acmag = 1
ac dec 20 0.01 100meg
alter vp_ls2 acmag = 0
alter ii_ls2 acmag = 1
ac dec 20 0.01 100meg
alter ii_ls2 acmag = 0
let t = -1/(1 - 1/(2*(ac3.i(vp_ls2)*v(ls2a) - ac3.v(ls2a)*i(vp_ls2)) + ac3.v(ls2a) + i(vp_ls2)))
let re_t = real(t)
let im_t = imag(t)
wrdata stab_ls2.dat re_t im_t

* loop zero: voltage then current injection, T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2))
alter vp_zero acmag = 1
ac dec 20 0.01 100meg
alter vp_zero acmag = 0
alter ii_zero acmag = 1
ac dec 20 0.01 100meg
alter ii_zero acmag = 0
let t = -1/(1 - 1/(2*(ac5.i(vp_zero)*v(zeroa) - ac5.v(zeroa)*i(vp_zero)) + ac5.v(zeroa) + i(vp_zero)))
let re_t = real(t)
let im_t = imag(t)
wrdata stab_zero.dat re_t im_t

setplot op1
let op_v1 = v(xch.v1)
let op_v2 = v(opeb)
let op_iout_na = i(vout)*1e9
echo "op_v1 = $&op_v1"
echo "op_v2 = $&op_v2"
echo "op_iout_na = $&op_iout_na"
.endc
.end
