offset loop and injector at the receiver's operating point: transconductances into gm1_out, Gm2

.include model_includes.spice
.include operating_point.spice

vdda vdda 0 {vdd}
ven en 0 {vdd}
vfast fast 0 0
xbias vdda 0 en nbias pbias ncore nfollow ncml ploop ninj bias

* sensed outputs from the followers' level, photodiode node, vint and gm1_out held where the loop settled
vcm cm 0 {tia_cm}
vsense sense_p cm dc 0 ac 0
rsp sense_p tia_p 200
rsn cm tia_n 200
vpd pd 0 {pd_v}
xloop vdda 0 tia_p tia_n pd fast en nbias ploop vint vref offset_loop
vhold vint 0 {vint_v}
vstage xloop.gm1_out 0 {gm1_out_v}

* injector sinking from a node held at the photodiode's level
vinj inj 0 {vdd}
vinj_en inj_en 0 {vdd}
vpd_inj pd_inj 0 {pd_v}
xinj 0 vdda pd_inj inj inj_en ninj injector

.control
* normal mode out to its tail's current, then fast mode, integrator current into gm1_out against the
* sensed difference
dc vsense -150m 150m 1m
let inorm = i(vstage)
wrdata loop_normal.dat inorm
op
let vdd_now = v(vdda)
set vdd_level = "$&vdd_now"
alter vfast dc=$vdd_level
dc vsense -4m 4m 1m
let ifast = i(vstage)
wrdata loop_fast.dat ifast
alter vfast dc=0

* correction current against the photodiode node's level
dc vpd 0.5 $vdd_level 5m
let icor_pd = i(vpd)
wrdata loop_pd.dat icor_pd

* correction current against vint - vref, over the second stage's whole swing
dc vhold 0 $vdd_level 5m
let icor = i(vpd)
let vint_vref = v(vint) - v(vref)
wrdata loop_gm2.dat vint_vref icor

* normal-mode transconductance against frequency, through the input filter
alter vsense acmag=1
ac dec 20 100k 1g
let gm_mag = mag(i(vstage))
wrdata loop_ac.dat gm_mag

* the same in fast mode, where the fast Gm's share leaves the input filter's pole alone
alter vfast dc=$vdd_level
ac dec 20 100k 1g
let gm_fast_mag = mag(i(vstage))
wrdata loop_fast_ac.dat gm_fast_mag
alter vfast dc=0

op
let inject = -i(vpd_inj)
echo "op inject_a = $&inject"
.endc
.end
