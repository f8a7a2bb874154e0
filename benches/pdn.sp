Liftia power-down current and input level

.include front_end.inc
.include ../cells/la_input.spice
.include fixture.inc
.param iavg=100u pdn=0 lowgain=0 light=0 ilight=200u ipp=0
* light 0 is dark, 1 the power-down test level ilight
* At light 1, ipp is a square wave of 7 ns bits about ilight, the longest run of PRBS7, so pd settles at its peaks.

vdd vdd 0 {vdd}
vddload vddload 0 {vdd}

vpdn pdn 0 {pdn*vdd}
vlowgain lowgain 0 {lowgain*vdd}
xdut pd outp outn imon ibias pdn lowgain vdd 0 liftia
* The wave's period is 1 s when there is no wave, so that its edges don't set the time step.
iphoto 0 phj pulse({(light == 1) * (ilight - ipp / 2)} {(light == 1) * (ilight + ipp / 2)}
+ 0 0.1n 0.1n {6.9n + 0.5 * (1 - (light == 1) * (ipp > 0))} {14n + (1 - (light == 1) * (ipp > 0))})

.control
* supply current in power-down, dark, bench current applied
alterparam pdn=1
alterparam light=0
reset
tran 10n 2u
meas tran idd_off avg i(vdd) from=1u to=2u
let pdn_current_ua = -idd_off * 1e6
print pdn_current_ua

* input level in power-down with light
alterparam light=1
reset
tran 10n 2u
let pd_over = v(pd) - v(vdd)
meas tran pd_over_end max pd_over from=1u to=2u
let pdn_pd_level_mv = pd_over_end * 1000
print pdn_pd_level_mv
.endc
.end
