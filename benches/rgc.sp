Liftia input stages and their bias sinks

.include ../cells/tia_bias.spice
.include ../cells/tia_core.spice
.include ../cells/tia_filter.spice
.include ../cells/tia_buffer.spice
.include ../cells/la_input.spice
.include fixture.inc
.param iavg=100u pdn=0

vdd vdd 0 {vdd}
vpdn pdn 0 {pdn*vdd}
vddload vddload 0 {vdd}

* core with the replica filter, the followers and the load as its next stages
xbias ibias vbn vbnc vbd pdn vdd 0 tia_bias
xfilter vdd vddl vddb 0 tia_filter
xcore pd boostm boostm boostr boostr rgcm rep postp postn vbn vbd pdn vddl vddb vdd 0 tia_core
xcf rep vddl sky130_fd_pr__cap_mim_m3_1 w=47 l=47
xbuf postp postn outp outn vbn vdd 0 tia_buffer

* photocurrent of iavg, with the loop's share drawn off by a bench sink so the main stage sits at its quiescent point
iphoto 0 phj dc {iavg} ac 1
iloop pd 0 dc {iavg+30u}

* resistor copies, read at the corner, to turn the sinks' source voltages into currents
* Each copy must keep the geometry of the resistor it stands for in tia_rgc, tia_core and tia_bias.
icalmain 0 calmain 100u
xcalmain1 calmain calmid 0 sky130_fd_pr__res_high_po w=5.73 l=5.61
xcalmain2 calmid 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.61
icalpre 0 calpre 10u
xcalpre calpre 0 0 sky130_fd_pr__res_high_po w=1.41 l=20
icalref 0 calref 10u
xcalref calref 0 0 sky130_fd_pr__res_high_po w=1.41 l=36

.control
op
let ibench = 10u - v(ibias) / 10meg
let sink_main_ua = v(xcore.xmain.sdeg) / (v(calmain) / 100u) * 1e6
let sink_replica_ua = v(xcore.xreplica.sdeg) / (v(calmain) / 100u) * 1e6
let sink_pre_ua = v(xcore.spre) / (v(calpre) / 10u) * 1e6
let reference_ua = v(xbias.vdeg) / (v(calref) / 10u) * 1e6
let ibench_ua = ibench * 1e6
let ratio_main = sink_main_ua / ibench_ua
let ratio_pre = sink_pre_ua / ibench_ua
let input_v = v(pd)
let output_v = v(rgcm)
let drop_rb_v = v(vdd) - v(boostm)
let postamp_cm_v = (v(postp) + v(postn)) / 2
let buffer_cm_v = (v(outp) + v(outn)) / 2
print ibench_ua sink_main_ua sink_replica_ua sink_pre_ua reference_ua ratio_main ratio_pre
print input_v output_v drop_rb_v postamp_cm_v buffer_cm_v

* transimpedance of the main stage into the post-amplifier
ac dec 40 1meg 20g
let zrgc = abs(v(rgcm))
meas ac zrgc100 find zrgc at=100meg
let zlevel = zrgc100 / sqrt(2)
meas ac frgc when zrgc=zlevel fall=last
let zrgc_ohm = zrgc100
let frgc_mhz = frgc / 1e6
print zrgc_ohm frgc_mhz
.endc
.end
