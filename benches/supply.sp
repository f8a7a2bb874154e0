Liftia supply power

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

.control
* the front end's own supply, the load's excluded
tran 1n 200n
let pvdd = -i(vdd) * {vdd}
meas tran pavg avg pvdd from=100n to=200n
let power_mw = pavg * 1000
print power_mw
.endc
.end
