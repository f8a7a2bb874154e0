Liftia power-up from 0 V

.include front_end.inc
.include ../cells/la_input.spice
.include fixture.inc
.param iavg=100u pdn=0 lowgain=0
.param live=0 tstep=240u istep=2u

* supplies ramp from 0 V over 10 us, or start at vdd for the live reference
vdd vdd 0 pwl(0 {vdd*live} 10u {vdd})
vpdn pdn 0 {pdn*vdd}
vlowgain lowgain 0 {lowgain*vdd}
vddload vddload 0 pwl(0 {vdd*live} 10u {vdd})
xdut pd outp outn imon ibias pdn lowgain vdd 0 liftia
iphoto 0 phj dc {iavg}

* small photocurrent step to show that the front end has gain
istep 0 phj pwl(0 0 {tstep} 0 {tstep+1n} {istep})

.control
* live reference, from the operating point at full supply
alterparam live=1
alterparam tstep=20n
reset
tran 20p 60n
let vod = v(outp) - v(outn)
meas tran vodlive0 find vod at=19n
meas tran vodlive1 find vod at=50n
meas tran cmlive0 find v(outp) at=19n
meas tran cmlive1 find v(outn) at=19n
meas tran idd_live find i(vdd) at=19n

* ramp from 0 V and settle
* A 100 ns step limit read the same step ratio as 20 ns to 4e-5 and the same common mode, with supply
* current within 0.08 %, at ff_cold and ss_cold with 5 uA, in a third of the time.
alterparam live=0
alterparam tstep=240u
reset
tran 1n 250u 0 100n
let vod = v(outp) - v(outn)
meas tran vodend find vod at=239.9u
meas tran vodstep find vod at=240.03u
meas tran cmend0 find v(outp) at=239.9u
meas tran cmend1 find v(outn) at=239.9u
meas tran idd_end find i(vdd) at=239.9u

* compare with the live reference
let vod_mv = vodend * 1000
let step_ratio = (vodstep - vodend) / (tran1.vodlive1 - tran1.vodlive0)
let cm_error_mv = ((cmend0 + cmend1) - (tran1.cmlive0 + tran1.cmlive1)) / 2 * 1000
let idd_error_pct = (idd_end / tran1.idd_live - 1) * 100
print vod_mv step_ratio cm_error_mv idd_error_pct
.endc
.end
