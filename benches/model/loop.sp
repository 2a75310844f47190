offset loop and injector at the receiver's operating point: transconductances, integrator, Gm2

.include model_includes.spice
.include operating_point.spice

vdda vdda 0 {vdd}
ven en 0 {vdd}
vfast fast 0 0
xbias vdda 0 en nbias pbias ncore nfollow ncml ploop ninj bias

* sensed outputs from the followers' level, photodiode node and vint held
vcm cm 0 {tia_cm}
vsense sense_p cm dc 0 ac 0
rsp sense_p tia_p 200
rsn cm tia_n 200
vpd pd 0 {pd_v}
xloop vdda 0 tia_p tia_n pd fast en nbias ploop vint vref offset_loop
vbase vint_base 0 {vref_v}
vhold vint vint_base dc 0 ac 1

* injector sinking from a node held at the photodiode's level
vinj inj 0 {vdd}
vinj_en inj_en 0 {vdd}
vpd_inj pd_inj 0 {pd_v}
xinj 0 vdda pd_inj inj inj_en ninj injector

.control
* normal mode, then fast mode, integrator current against the sensed difference
dc vsense -4m 4m 1m
let inorm = i(vhold)
wrdata loop_normal.dat inorm
op
let vdd_now = v(vdda)
set vdd_level = "$&vdd_now"
alter vfast dc=$vdd_level
dc vsense -4m 4m 1m
let ifast = i(vhold)
wrdata loop_fast.dat ifast
alter vfast dc=0

* correction current against the photodiode node's level, at vint = vref
dc vpd 0.5 $vdd_level 5m
let icor_pd = i(vpd)
wrdata loop_pd.dat icor_pd

* correction current against vint - vref
dc vhold -0.4 0.4 5m
let icor = i(vpd)
wrdata loop_gm2.dat icor

* integrator capacitance at 1 MHz
ac lin 1 1meg 1meg
let cint = imag(i(vhold)) / (2 * pi * 1e6)
let cint_f = abs(cint)
echo "ac cint_f = $&cint_f"

* normal-mode transconductance against frequency, through the input filter
alter vhold acmag=0
alter vsense acmag=1
ac dec 20 100k 1g
let gm_mag = mag(i(vhold))
wrdata loop_ac.dat gm_mag

* the same in fast mode, where the fast Gm's share leaves the input filter's pole alone
alter vfast dc=$vdd_level
ac dec 20 100k 1g
let gm_fast_mag = mag(i(vhold))
wrdata loop_fast_ac.dat gm_fast_mag
alter vfast dc=0

op
let inject = -i(vpd_inj)
echo "op inject_a = $&inject"
.endc
.end
