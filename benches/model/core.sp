Liftia model: tia_core with its loads, offset loop open

* The model bench puts the corner header, the cell netlist, the fixture and iavg ahead of these lines.

.param pdn=0 lowgain=0
vdd vdd 0 {vdd}
vpdn pdn 0 {pdn*vdd}
vlowgain lowgain 0 {lowgain*vdd}
vddload vddload 0 {vdd}
iphoto 0 phj dc {iavg} ac 1

* blocks around the core, as in the top level
xbias ibias vbn vbnc vbd pdn vdd 0 tia_bias
xfilter vdd vddl vddb lowgain 0 tia_filter
xcore pd boost boost boostr boostr rgcm rep postp postn sg sg2 vbn vbd pdn lowgain vddl vddb vdd 0 tia_core
xcf rep vddl sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xcfs rep 0 sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xbuf postp postn outp outn vbn vdd 0 tia_buffer
xoffset outp outn ctl sg sg2 pd imon boostr vbn vbnc vbd pdn lowgain vdd 0 tia_offset

* wire loads of the top level
cwpd pd 0 10f
cwrgcm rgcm 0 2f
cwrep rep 0 5f
cwpostp postp 0 10f
cwpostn postn 0 10f
cwoutp outp 0 20f
cwoutn outn 0 20f
cwsg sg 0 5f

* open the offset loop above 1 Hz
* The choke closes the loop for the operating point only, and the 1 F capacitor holds the sink gate, so
* the sink is a plain load on pd here and its own noise counts with the core's.
lopen ctl sg 1meg
copen sg 0 1

.control
op
let pd_v = v(pd)
let sg_v = v(sg)
let postp_v = v(postp)
let postn_v = v(postn)
let outp_v = v(outp)
let outn_v = v(outn)
print pd_v sg_v postp_v postn_v outp_v outn_v

ac dec 40 1meg 20g
write core_ac.raw v(postp) v(postn)

noise v(postp, postn) iphoto dec 20 1k 10g
setplot noise1
write core_noise.raw onoise_spectrum inoise_spectrum
.endc
.end
