Liftia average-current monitor

.include front_end.inc
.include ../cells/la_input.spice
.include fixture.inc
.param iavg=100u pdn=0 lowgain=0

vdd vdd 0 {vdd}
vpdn pdn 0 {pdn*vdd}
vlowgain lowgain 0 {lowgain*vdd}
vddload vddload 0 {vdd}
xdut pd outp outn imon ibias pdn lowgain vdd 0 liftia
iphoto 0 phj dc {iavg}
.csparam iavg_ideal={iavg}

.control
* monitor current at the bottom of the pin range
op
let imon_ua = -i(vimon) * 1e6
let imon_ideal_ua = iavg_ideal * 1e5
let imon_error_pct = abs(imon_ua / imon_ideal_ua - 1) * 100
let xcopy_v = v(xdut.xopen.xoffset.xcopy)
let pd_v = v(pd)
print imon_ua imon_error_pct xcopy_v pd_v

* and at the top
alter vimon dc=1.5
op
let imon_ua = -i(vimon) * 1e6
let imon_error_pct = abs(imon_ua / (iavg_ideal * 1e5) - 1) * 100
print imon_ua imon_error_pct

* power-down, pin at the top of its range
alterparam pdn=1
reset
alter vimon dc=1.5
op
let imon_off_ua = abs(i(vimon)) * 1e6
print imon_off_ua
.endc
.end
