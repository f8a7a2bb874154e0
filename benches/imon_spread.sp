Liftia monitor spread at one operating point

.include front_end.inc
.include ../cells/la_input.spice
.include fixture.inc
.param iavg=50u pdn=0 lowgain=0

vdd vdd 0 {vdd}
vpdn pdn 0 {pdn*vdd}
vlowgain lowgain 0 {lowgain*vdd}
vddload vddload 0 {vdd}
xdut pd outp outn imon ibias pdn lowgain vdd 0 liftia
iphoto 0 phj dc {iavg}
.csparam iavg_ideal={iavg}

.control
* monitor deviation from a tenth of the photocurrent, pin at 0.9 V
op
let imon_ua = -i(vimon) * 1e6
let imon_spread_pct = (imon_ua / (iavg_ideal * 1e5) - 1) * 100
print imon_ua imon_spread_pct
.endc
.end
