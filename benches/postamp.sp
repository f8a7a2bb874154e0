Liftia post-amplifier gain and bandwidth

.include ../cells/tia_bias.spice
.include ../cells/tia_postamp.spice
.include ../cells/tia_buffer.spice
.include ../cells/la_input.spice
.include fixture.inc
.param iavg=100u pdn=0

vdd vdd 0 {vdd}
vpdn pdn 0 {pdn*vdd}
vddload vddload 0 {vdd}
xbias ibias vbn vbnc vbd pdn vdd 0 tia_bias

* drive from copies of the input-stage loads, 250 uA each, as the input stages do
xrp vdd inp 0 sky130_fd_pr__res_high_po w=1.41 l=5.75
xrn vdd inn 0 sky130_fd_pr__res_high_po w=1.41 l=5.75
isigp inp 0 dc 250u ac -0.5
isign inn 0 dc 250u ac 0.5

* post-amplifier into the followers and the load
xpost inp inn postp postn vbn vdd 0 tia_postamp
xbuf postp postn outp outn vbn vdd 0 tia_buffer

.control
op
let input_cm_v = (v(inp) + v(inn)) / 2
let output_cm_v = (v(postp) + v(postn)) / 2
print input_cm_v output_cm_v
ac dec 40 1meg 20g
let gain = abs((v(postp) - v(postn)) / (v(inp) - v(inn)))
meas ac gain100 find gain at=100meg
let level = gain100 / sqrt(2)
meas ac fpost when gain=level fall=last
let gain_db = db(gain100)
let bw_mhz = fpost / 1e6
print gain_db bw_mhz
.endc
.end
