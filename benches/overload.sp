Liftia input level under overload

.include front_end.inc
.include ../cells/la_input.spice
.include fixture.inc
.param iavg=1m pdn=0 lowgain=0 istart=100u

vdd vdd 0 {vdd}
vpdn pdn 0 {pdn*vdd}
vlowgain lowgain 0 {lowgain*vdd}
vddload vddload 0 {vdd}
xdut pd outp outn imon ibias pdn lowgain vdd 0 liftia

* light rises from istart to iavg over 50 us, slower than the offset loop's slew
iphoto 0 phj pwl(0 {istart} 5u {istart} 55u {iavg})

.control
tran 20n 100u 0 20n
let pd_over = v(pd) - v(vdd)
meas tran over_max max pd_over from=0 to=100u
let overload_pd_level_mv = over_max * 1000
meas tran imon_end find i(vimon) at=100u
let imon_ua = -imon_end * 1e6
meas tran sg_end find v(xdut.sg) at=100u
* the loop-sink sections' sources, about 1, 0.33 and 0.2 mV a microampere
meas tran ssink_v find v(xdut.xopen.xoffset.ssink) at=100u
meas tran ssec_v find v(xdut.xopen.xoffset.ssec) at=100u
meas tran sovl_v find v(xdut.xopen.xoffset.sovl) at=100u
print overload_pd_level_mv imon_ua sg_end ssink_v ssec_v sovl_v
.endc
.end
