Liftia limiting amplifier input stage

.include ../cells/la_input.spice

vdd vdd 0 {vdd}

* bias pin fed as in the bench fixture
iload 0 ib 20u
ribload ib 0 10meg

* inputs at the followers' output level
vinp inp 0 dc 0.85 ac 0.5
vinn inn 0 dc 0.85 ac -0.5
xdut inp inn vdd 0 ib la_input

.control
op
let supply_ua = -i(vdd) * 1e6
print supply_ua
ac dec 40 1meg 20g
let gain = abs(v(xdut.outp) - v(xdut.outn))
meas ac gain10 find gain at=10meg
let gain_db = db(gain10)
let level = gain10 / sqrt(2)
meas ac fstage when gain=level fall=last
let bw_mhz = fstage / 1e6
print gain_db bw_mhz
.endc
.end
