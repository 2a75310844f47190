offset loop's output range and preset: vint against the sensed difference, then vint and gm1_out with en low

.include model_includes.spice
.include operating_point.spice

vdda vdda 0 {vdd}
ven en 0 {vdd}
vfast fast 0 0
xbias vdda 0 en nbias pbias ncore nfollow ncml ploop ninj bias

* sensed outputs from the followers' level, vint free
vcm cm 0 {tia_cm}
vsense sense_p cm 0
rsp sense_p tia_p 200
rsn cm tia_n 200
vpd pd 0 {pd_v}
xloop vdda 0 tia_p tia_n pd fast en nbias ploop vint vref offset_loop

.control
* 50 mV each way leaves Gm1's first stage fully steered, so vint rests at the second stage's limits
dc vsense -50m 50m 1m
let vint_v = v(vint)
wrdata range.dat vint_v

* power-down
alter ven dc=0
op
let preset_v = v(vint) - v(vref)
let stage_preset_v = v(xloop.gm1_out)
echo "op preset_v = $&preset_v"
echo "op stage_preset_v = $&stage_preset_v"
.endc
.end
