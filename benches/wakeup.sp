Liftia wake-up from power-down

.include front_end.inc
.include ../cells/la_input.spice
.include fixture.inc
.param iavg=100u pdn=0 lowgain=0 twake=5u

vdd vdd 0 {vdd}
vddload vddload 0 {vdd}

* power-down pin high until twake, then falling with a 1 ns edge
vpdn pdn 0 pwl(0 {vdd} {twake} {vdd} {twake+1n} 0)
vlowgain lowgain 0 {lowgain*vdd}
xdut pd outp outn imon ibias pdn lowgain vdd 0 liftia
* the mean photocurrent, present throughout
iphoto 0 phj dc {iavg}

.control
* time from pdn falling until the differential output stays within 4 mV of its value at 155 us
* A 100 ns step limit read the same times as 20 ns to 0.2 us at the four corners, in a third of the time.
tran 2n 155u 0 100n
let vod = v(outp) - v(outn)
meas tran vod_end find vod at=155u
let settle_error = abs(vod - vod_end)
meas tran t_settled when settle_error=4m cross=last
let wake_time_us = (t_settled - 5u) * 1e6
print wake_time_us
.endc
.end
