Liftia offset-loop integrator block bench

.param vdd=1.8
.param pdn=0 lowgain=0
.param vcm=0.85
.param vdrain=0.6
.param vctl=0.8
.csparam zt_hi=3k
.csparam zt_lo=2k

* run the bias block on its own supply
vbias vddb 0 {vdd}
ibench 0 ibias 10u
rshunt ibias 0 10meg
vpdn pdn 0 {pdn*vdd}
vlowgain lowgain 0 {lowgain*vdd}
xbias ibias vbn vbnc vbd pdn vddb 0 tia_bias

* place the block with ctl and sg joined as in the product
vdut vdda 0 {vdd}
xdut senp senn ctl ctl sg2 drain imon vcas vbn vbnc vbd pdn lowgain vdda 0 tia_offset
vimon imon 0 0.9
vcas vcas 0 1.2

* hold the sink drain as the next stage does
vdrain dsrc 0 {vdrain}
rdrain dsrc drain 10

* drive the inputs differentially through 1 kohm each
* A DC-only servo through the 1 F capacitor adds ctl - vctl to senn, so the operating point holds ctl at
* vctl while every AC analysis sees the open loop.
vcm cm 0 {vcm}
vacp acp cm dc 0 ac 0.5
vacn acn cm dc 0 ac 0.5 180
vset set 0 {vctl}
eerr err 0 ctl set 1
rlp err lp 1g
clp lp 0 1
esum sn acn lp 0 1
rsrcp acp senp 1k
rsrcn sn senn 1k

.control
* Only nets are probed, because the extracted block renumbers its devices.

* measure the operating point
op
let supply_ua = -1e6*i(vdut)
let offset_mv = 1e3*(v(senp) - v(senn))
let tail_v = v(xdut.tail)
let fold_v = v(vdda) - (v(xdut.f1) + v(xdut.f2))/2
let o1_v = v(xdut.o1)
echo "supply_ua = $&supply_ua"
echo "offset_mv = $&offset_mv"
echo "tail_v = $&tail_v"
echo "fold_v = $&fold_v"
echo "o1_v = $&o1_v"

* sweep the sink through the OTA, drain at 0.6 V
dc vset 0.4 1.3 0.002
let isink = -i(vdrain)
let gm_sink = deriv(isink)/deriv(v(ctl))
meas dc sg_lo find v(ctl) when isink=35u
meas dc gm_lo find gm_sink when isink=35u
meas dc sg_hi find v(ctl) when isink=230u
meas dc gm_hi find gm_sink when isink=230u
let g_lo = 1e6*gm_lo
let g_hi = 1e6*gm_hi
set gmlo = $&gm_lo
set gmhi = $&gm_hi
echo "sink_sg_35u_v = $&sg_lo"
echo "sink_gm_35u_us = $&g_lo"
echo "sink_sg_230u_v = $&sg_hi"
echo "sink_gm_230u_us = $&g_hi"

* measure the open loop
ac dec 20 1m 1g
let gain = v(ctl)/(v(senp) - v(senn))
let gain_db = db(gain)
let phase_deg = cph(gain)*180/pi
meas ac gain_dc_db find gain_db at=1m
meas ac fu_hz when gain_db=0
meas ac phase_fu find phase_deg when gain_db=0
let pm = 180 + phase_fu
* phase left at 5 MHz, where the loop gain is about -20 dB at the highest crossover
meas ac phase_5m find phase_deg at=5meg
echo "gain_db = $&gain_dc_db"
echo "fu_hz = $&fu_hz"
echo "pm_deg = $&pm"
echo "phase_5mhz_deg = $&phase_5m"

* estimate the offset loop as Zt(DC) times sink gm times the open loop
* The front end is taken as flat here, so its own poles are not in these figures.
let loop_hi_db = db(zt_hi*$gmhi*gain)
let loop_lo_db = db(zt_lo*$gmlo*gain)
meas ac fc_hi when loop_hi_db=0
meas ac phase_hi find phase_deg when loop_hi_db=0
meas ac fc_lo when loop_lo_db=0
meas ac phase_lo find phase_deg when loop_lo_db=0
let pm_hi = 180 + phase_hi
let pm_lo = 180 + phase_lo
echo "loop_fc_230u_est_hz = $&fc_hi"
echo "loop_pm_230u_est_deg = $&pm_hi"
echo "loop_fc_35u_est_hz = $&fc_lo"
echo "loop_pm_35u_est_deg = $&pm_lo"

* hold the inputs at the lowest level of the followers, 0.80 V
alter vcm dc = 0.8
op
let tail_080_v = v(xdut.tail)
echo "tail_080_v = $&tail_080_v"
.endc

.end
