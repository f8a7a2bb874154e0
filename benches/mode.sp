Liftia output settling after a change of mode

.include front_end.inc
.include ../cells/la_input.spice
.include fixture.inc
.param iavg=200u pdn=0 lowgain=0 lgfrom=0 tswitch=5u

vdd vdd 0 {vdd}
vpdn pdn 0 {pdn*vdd}
vddload vddload 0 {vdd}

* lowgain steps from lgfrom to the other mode with a 1 ns edge at tswitch
vlowgain lowgain 0 pwl(0 {lgfrom*vdd} {tswitch} {lgfrom*vdd} {tswitch+1n} {(1-lgfrom)*vdd})
xdut pd outp outn imon ibias pdn lowgain vdd 0 liftia
iphoto 0 phj dc {iavg}

.control
* normal to high-input mode, then back, each from its own operating point
* The settling time is the last time the differential output is more than 4 mV from its final value,
* after the step, or 0 if it never is.
alterparam lgfrom=0
reset
tran 2n 125u 0 20n
let vod = v(outp) - v(outn)
meas tran vod_end find vod at=125u
let late = (abs(vod - vod_end) gt 4m) * (time - 5u)
let to_high_us = vecmax(late) * 1e6
meas tran pd_max max v(pd) from=5u to=125u
meas tran pd_min min v(pd) from=5u to=125u
print to_high_us pd_max pd_min

alterparam lgfrom=1
reset
tran 2n 125u 0 20n
let vod = v(outp) - v(outn)
meas tran vod_end find vod at=125u
let late = (abs(vod - vod_end) gt 4m) * (time - 5u)
let to_normal_us = vecmax(late) * 1e6
meas tran pd_max max v(pd) from=5u to=125u
meas tran pd_min min v(pd) from=5u to=125u
print to_normal_us pd_max pd_min

let mode_change_us = 0.5 * (tran1.to_high_us + tran2.to_normal_us + abs(tran1.to_high_us - tran2.to_normal_us))
print mode_change_us
.endc
.end
