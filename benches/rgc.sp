Liftia input stages and their bias sinks

.include ../cells/tia_bias.spice
.include ../cells/tia_core.spice
.include ../cells/tia_filter.spice
.include ../cells/tia_buffer.spice
.include ../cells/la_input.spice
.include fixture.inc
.param iavg=100u pdn=0 lowgain=0

vdd vdd 0 {vdd}
vpdn pdn 0 {pdn*vdd}
vlowgain lowgain 0 {lowgain*vdd}
vddload vddload 0 {vdd}

* the followers' vdd carries only the followers, and the core's vdd the post-amplifier's loads and the clamp latch
vddcore vddcore 0 {vdd}
vddbuf vddbuf 0 {vdd}

* core with the replica filter, the followers and the load as its next stages
xbias ibias vbn vbnc vbd pdn vdd 0 tia_bias
xfilter vdd vddl vddb lowgain 0 tia_filter
xcore pd boostm boostm boostr boostr rgcm rep postp postn sg sg2 vbn vbd pdn lowgain vddl vddb vddcore 0 tia_core

* loop-sink gate for the clamp latch alone, well above its floor, so the main input's clamp is released
vsg sg 0 1.0
* second loop-sink gate off in the normal mode and at sg in the high-input mode, as the offset block drives it
vsg2 sg2 0 {lowgain*1.0}
xcf rep vddl sky130_fd_pr__cap_mim_m3_1 w=47 l=47
xbuf postp postn outp outn vbn vddbuf 0 tia_buffer

* photocurrent of iavg, with the loop's share drawn off by a bench sink so the main stage sits at its quiescent point
iphoto 0 phj dc {iavg} ac 1
iloop pd 0 dc {iavg+30u}

* finger test: thirty vbn fingers (w=4 l=1) written three ways, each against thirty times one finger
* The kit applies its narrow-width and corner shifts per instance, so only the m copy holds the ratio.
vfinger finger 0 0.8
xfingerunit finger vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vfingerwide fingerwide 0 0.8
xfingerwide fingerwide vbn 0 0 sky130_fd_pr__nfet_01v8 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
vfingernf fingernf 0 0.8
xfingernf fingernf vbn 0 0 sky130_fd_pr__nfet_01v8 w=120 l=1 nf=30 ad=34.8 as=34.8 pd=240.58 ps=240.58
vfingerm fingerm 0 0.8
xfingerm fingerm vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=30 ad=1.16 as=1.16 pd=8.58 ps=8.58

* resistor copies, read at the corner, to turn the sinks' source voltages into currents
* Each copy must keep the geometry of the resistor it stands for in tia_rgc, tia_core and tia_bias.
icalmain 0 calmain 100u
xcalmain1 calmain calmid 0 sky130_fd_pr__res_high_po w=5.73 l=5.61
xcalmain2 calmid 0 0 sky130_fd_pr__res_high_po w=5.73 l=5.61
icalpre 0 calpre 10u
xcalpre calpre 0 0 sky130_fd_pr__res_high_po w=1.41 l=20
icalref 0 calref 10u
xcalref calref 0 0 sky130_fd_pr__res_high_po w=1.41 l=36
icalload 0 calload 200u
xcalload calload 0 0 sky130_fd_pr__res_high_po w=5.73 l=11.14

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
let drop_rb_v = v(vddb) - v(boostm)
let postamp_cm_v = (v(postp) + v(postn)) / 2
let buffer_cm_v = (v(outp) + v(outn)) / 2
print ibench_ua sink_main_ua sink_replica_ua sink_pre_ua reference_ua ratio_main ratio_pre
print input_v output_v drop_rb_v postamp_cm_v buffer_cm_v

* mirror copies against their design ratios to the bench current
* The vbn reference is read through one bench finger on vbn, because a drawn tia_bias is simulated from
* its extraction, whose devices no probe can name.
let reference_vbn_ua = -i(vfinger) * 2e6
let tail_ua = (2 * v(vddcore) - v(postp) - v(postn)) / (v(calload) / 200u) * 1e6
let follower_ua = -i(vddbuf) / 2 * 1e6
let error_reference = abs(reference_vbn_ua / (2 * ibench_ua) - 1)
let error_tail = abs(tail_ua / (40 * ibench_ua) - 1)
let error_follower = abs(follower_ua / (30 * ibench_ua) - 1)
let error_main = abs(sink_main_ua / (22 * ibench_ua) - 1)
let error_replica = abs(sink_replica_ua / (22 * ibench_ua) - 1)
let copy_error_pct = 100 * max(max(max(error_reference, error_tail), max(error_follower, error_main)), error_replica)
let tail_v = v(xcore.xpost.tail)
let vbn_v = v(vbn)
print reference_vbn_ua tail_ua follower_ua copy_error_pct tail_v vbn_v

* which way of writing thirty fingers copies one finger thirty times
let finger_ua = -i(vfinger) * 1e6
let wide_ratio = i(vfingerwide) / (30 * i(vfinger))
let nf_ratio = i(vfingernf) / (30 * i(vfinger))
let m_ratio = i(vfingerm) / (30 * i(vfinger))
print finger_ua wide_ratio nf_ratio m_ratio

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
