Liftia ac response at the mean photocurrent

.include front_end.inc
.include ../cells/la_input.spice
.include fixture.inc
.param iavg=100u pdn=0 lowgain=0

vdd vdd 0 {vdd}
vpdn pdn 0 {pdn*vdd}
vlowgain lowgain 0 {lowgain*vdd}
vddload vddload 0 {vdd}
xdut pd outp outn imon ibias pdn lowgain vdd 0 liftia
iphoto 0 phj dc {iavg} ac 1

.control
* DC levels for bring-up
op
let pd_v = v(pd)
let outp_v = v(outp)
let outn_v = v(outn)
let ibias_v = v(ibias)
let supply_ma = -1e3 * i(vdd)
print pd_v outp_v outn_v ibias_v supply_ma

ac dec 40 1k 20g
write ac.raw v(outp) v(outn)

* transimpedance at 100 MHz
let zt = abs(v(outp) - v(outn))
meas ac zt100 find zt at=100meg
let ztdb = db(zt)
meas ac zt_dbohm find ztdb at=100meg

* band edges at 3 dB below the 100 MHz level
let level = zt100 / sqrt(2)
meas ac fhigh when zt=level fall=last
meas ac flow when zt=level rise=1

* peaking over the whole sweep, offset-loop hump included
meas ac ztmax max zt
let bw_mhz = fhigh / 1e6
let f_low_mhz = flow / 1e6
let peaking_db = db(ztmax / zt100)
print bw_mhz f_low_mhz peaking_db
.endc
.end
