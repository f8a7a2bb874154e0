Liftia supply to differential output

.include front_end.inc
.include ../cells/la_input.spice
.include fixture.inc
.param iavg=100u pdn=0 lowgain=0

* ac on the front end's own supply only
vdd vdd 0 dc {vdd} ac 1
vpdn pdn 0 {pdn*vdd}
vlowgain lowgain 0 {lowgain*vdd}
vddload vddload 0 {vdd}
xdut pd outp outn imon ibias pdn lowgain vdd 0 liftia
iphoto 0 phj dc {iavg}

.control
ac dec 40 10k 3g
write psrr.raw v(outp) v(outn)

* largest supply gain from 100 kHz to 100 MHz
let supply_gain = db(v(outp) - v(outn))
meas ac supply_gain_db max supply_gain from=100k to=100meg

* the same below 10 MHz, where the offset loop sets it, and how much of vdd reaches the sink gate
meas ac supply_gain_loop_db max supply_gain from=100k to=10meg
let sg_follow = abs(v(xdut.sg))
meas ac sg_follow_max max sg_follow from=100k to=100meg

* largest supply gain from 100 MHz to 2 GHz, above the band
meas ac supply_gain_hf_db max supply_gain from=100meg to=2g
print supply_gain_db supply_gain_hf_db supply_gain_loop_db sg_follow_max
.endc
.end
