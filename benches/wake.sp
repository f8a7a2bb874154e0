Liftia input level over wake-up and power-up

.include front_end.inc
.include ../cells/la_input.spice
.include fixture.inc
.param iavg=100u pdn=0 lowgain=0 ilow=5u ihigh=200u high=0 twake=2u ramp=0

* supplies at vdd, or ramping from 0 V over 10 us when ramp is 1
vdd vdd 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})
vddload vddload 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})

* power-down pin high until twake, then falling with a 1 ns edge
vpdn pdn 0 pwl(0 {vdd*(1-ramp)} {twake} {vdd*(1-ramp)} {twake+1n} 0)
vlowgain lowgain 0 pwl(0 {lowgain*vdd*(1-ramp)} 10u {lowgain*vdd})
xdut pd outp outn imon ibias pdn lowgain vdd 0 liftia
* light at ilow, or at ihigh when high is 1
iphoto 0 phj dc {(1 - high) * ilow + high * ihigh}

.control
* A 100 ns step limit read the same wake-up levels as 20 ns to 0.1 mV and the power-up levels to 3 mV, in
* both modes at the four corners, in a third of the time.
* wake-up from power-down, at the low and then the high level of light throughout
alterparam high=0
reset
tran 20n 40u 0 100n
let pd_over = v(pd) - v(vdd)
meas tran over_max max pd_over from=2u to=40u

alterparam high=1
reset
tran 20n 40u 0 100n
let pd_over = v(pd) - v(vdd)
meas tran over_max max pd_over from=2u to=40u

* power-up from 0 V with the same two levels of light, read once vdd has passed 1.2 V
* Below that no PMOS of the IP is on at ss_cold, the clamp can't conduct, and pd rides its drain
* junction at most about 0.8 V above the rising supply.
alterparam ramp=1
alterparam high=0
reset
tran 20n 40u 0 100n
let pd_over = v(pd) - v(vdd)
meas tran tvalid when v(vdd)=1.2 rise=1
meas tran over_max max pd_over from=$&tvalid to=40u

alterparam high=1
reset
tran 20n 40u 0 100n
let pd_over = v(pd) - v(vdd)
meas tran tvalid when v(vdd)=1.2 rise=1
meas tran over_max max pd_over from=$&tvalid to=40u

* take the higher level of each pair
let wake_pd_level_mv = 500 * (tran1.over_max + tran2.over_max + abs(tran1.over_max - tran2.over_max))
let powerup_pd_level_mv = 500 * (tran3.over_max + tran4.over_max + abs(tran3.over_max - tran4.over_max))
print wake_pd_level_mv powerup_pd_level_mv
.endc
.end
