Liftia average-current monitor against the photocurrent, for the datasheet's curve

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

.control
* pin at 0.9 V, photocurrent from 5 to 200 uA; every point needs its own operating point, so this
* sweep runs only for the datasheet (make datasheet), and no row reads it
dc iphoto 5u 200u 5u
write imon.raw i(vimon)
let imon_200_ua = -i(vimon)[39] * 1e6
print imon_200_ua
.endc
.end
