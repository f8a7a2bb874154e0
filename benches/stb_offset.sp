Liftia offset loop stability

.include front_end.inc
.include ../cells/la_input.spice
.include fixture.inc
.param iavg=100u pdn=0 lowgain=0
.param vloop=0 iloop=0

vdd vdd 0 {vdd}
vpdn pdn 0 {pdn*vdd}
vlowgain lowgain 0 {lowgain*vdd}
vddload vddload 0 {vdd}
xdut pd outp outn boost boost boostr boostr ctl sg imon ibias pdn lowgain vdd 0 liftia_open
iphoto 0 phj dc {iavg}

* Tian probe, OTA output on ctl, filter and sink gate on sg
vprobe sg ctl dc 0 ac {vloop}
iprobe 0 ctl dc 0 ac {iloop}

.control
alterparam vloop=1
reset
ac dec 40 10 1g
let tv = -v(ctl) / v(sg)
alterparam vloop=0
alterparam iloop=1
reset
ac dec 40 10 1g
let ti = (1 + i(vprobe)) / (-i(vprobe))
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let gain = abs(loop)
let phase = cph(loop) * 180 / pi
meas ac fcross when gain=1 fall=1
meas ac phcross find phase at=fcross
let pm_deg = 180 + phcross
let fcross_khz = fcross / 1e3

* least return difference over the band where the loop can shape the response
let return_diff = abs(1 + loop)
meas ac return_min min return_diff from=100k to=100meg
print pm_deg fcross_khz return_min
.endc
.end
