Miller integrator of the offset loop: vint against a test current into gm1_out

.include model_includes.spice
.include operating_point.spice

vdda vdda 0 {vdd}
ven en 0 {vdd}
vfast fast 0 0
xbias vdda 0 en nbias pbias ncore nfollow ncml ploop ninj bias

vcm cm 0 {tia_cm}
rsp cm tia_p 200
rsn cm tia_n 200
vpd pd 0 {pd_v}
xloop vdda 0 tia_p tia_n pd fast en nbias ploop vint vref offset_loop

* The open integrator has no operating point of its own, so 10 H chokes hold vint and gm1_out where
* the loop settled. Above 10 kHz they leave both nodes free.
vint_base vint_base 0 {vint_v}
lint vint vint_base 10
vstage_base stage_base 0 {gm1_out_v}
lstage xloop.gm1_out stage_base 10
itest 0 xloop.gm1_out dc 0 ac 1

.control
ac dec 20 100k 10meg
let z_real = real(v(vint))
let z_imag = imag(v(vint))
wrdata cint.dat z_real z_imag
.endc
.end
