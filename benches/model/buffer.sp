Liftia model: tia_buffer into its loads

* The model bench puts the corner header, the cell netlist and the core's output levels (postp_v,
* postn_v, pd_v, sg_v) ahead of these lines.

.param pdn=0 lowgain=0
vdd vdd 0 {vdd}
vpdn pdn 0 {pdn*vdd}
vlowgain lowgain 0 {lowgain*vdd}
vimon imon 0 0.9
vcas vcas 0 1.2
vddload vddload 0 {vdd}
xbias ibias vbn vbnc vbd pdn vdd 0 tia_bias
ibench 0 ibias 10u
ribench ibias 0 10meg

* drive the followers at the core's output levels
vinp inp 0 dc {postp_v} ac 0.5
vinn inn 0 dc {postn_v} ac 0.5 180
xbuf inp inn outp outn vbn vdd 0 tia_buffer
* follower p-well junctions that extraction leaves out, as in the bench fixture
cwellp outp vdd 29f
cwelln outn vdd 29f

* limiting amplifier input pair and the offset loop's inputs as loads
iload 0 ibload 20u
ribload ibload 0 10meg
xload outp outn vddload 0 ibload la_input
xoffset outp outn ctl ctl sg2 held imon vcas vbn vbnc vbd pdn lowgain vdd 0 tia_offset
vheld held 0 {pd_v}
cwoutp outp 0 20f
cwoutn outn 0 20f

.control
ac dec 40 1meg 20g
write buffer_ac.raw v(inp) v(inn) v(outp) v(outn)

noise v(outp, outn) vinp dec 20 1k 10g
setplot noise1
write buffer_noise.raw onoise_spectrum
.endc
.end
