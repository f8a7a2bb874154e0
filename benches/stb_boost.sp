Liftia booster loop stability, main and replica

.include front_end.inc
.include ../cells/la_input.spice
.include fixture.inc
.param iavg=100u pdn=0 lowgain=0
.param vmain=0 imain=0 vreplica=0 ireplica=0

vdd vdd 0 {vdd}
vpdn pdn 0 {pdn*vdd}
vlowgain lowgain 0 {lowgain*vdd}
vddload vddload 0 {vdd}
xdut pd outp outn boostm cgatem boostr cgater sg sg imon ibias pdn lowgain vdd 0 liftia_open
iphoto 0 phj dc {iavg}

* Tian probes, driver side on boost, load side on cgate
vprobemain cgatem boostm dc 0 ac {vmain}
iprobemain 0 boostm dc 0 ac {imain}
vprobereplica cgater boostr dc 0 ac {vreplica}
iprobereplica 0 boostr dc 0 ac {ireplica}

.control
* main loop, voltage then current injection, with its gain at 2 MHz where it is flat
alterparam vmain=1
reset
ac dec 40 1meg 100g
let tv = -v(boostm) / v(cgatem)
alterparam vmain=0
alterparam imain=1
reset
ac dec 40 1meg 100g
let ti = (1 + i(vprobemain)) / (-i(vprobemain))
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let gain = abs(loop)
let phase = cph(loop) * 180 / pi
meas ac fcross when gain=1 fall=1
meas ac phcross find phase at=fcross
let pm_deg = 180 + phcross
meas ac boost_gain find gain at=2meg
print pm_deg boost_gain

* replica loop
alterparam imain=0
alterparam vreplica=1
reset
ac dec 40 1meg 100g
let tv = -v(boostr) / v(cgater)
alterparam vreplica=0
alterparam ireplica=1
reset
ac dec 40 1meg 100g
let ti = (1 + i(vprobereplica)) / (-i(vprobereplica))
let loop = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let gain = abs(loop)
let phase = cph(loop) * 180 / pi
meas ac fcrossr when gain=1 fall=1
meas ac phcrossr find phase at=fcrossr
let pm_deg = 180 + phcrossr
meas ac boost_gain_replica find gain at=2meg
print pm_deg boost_gain_replica
.endc
.end
