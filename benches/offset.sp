Liftia output offset with the offset loop closed, and the monitor's deviation at the same operating point

.include front_end.inc
.include ../cells/la_input.spice
.include fixture.inc
.param iavg=100u pdn=0 lowgain=0
.csparam iavg_ideal={iavg}

vdd vdd 0 {vdd}
vpdn pdn 0 {pdn*vdd}
vlowgain lowgain 0 {lowgain*vdd}
vddload vddload 0 {vdd}
xdut pd outp outn imon ibias pdn lowgain vdd 0 liftia
iphoto 0 phj dc {iavg}

.control
op
let vos_mv = (v(outp) - v(outn)) * 1000
let vcm = (v(outp) + v(outn)) / 2
print vos_mv vcm
* monitor deviation from a tenth of the photocurrent, pin at 0.9 V (the fixture's vimon)
let imon_ua = -i(vimon) * 1e6
let imon_spread_pct = (imon_ua / (iavg_ideal * 1e5) - 1) * 100
print imon_ua imon_spread_pct
.endc
.end
