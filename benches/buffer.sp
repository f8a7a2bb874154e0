Liftia output followers into the load

.include ../cells/tia_bias.spice
.include ../cells/tia_buffer.spice
.include ../cells/tia_offset.spice
.include ../cells/la_input.spice
.include fixture.inc
.param iavg=100u pdn=0 lowgain=0

vdd vdd 0 {vdd}
vpdn pdn 0 {pdn*vdd}
vlowgain lowgain 0 {lowgain*vdd}
vddload vddload 0 {vdd}
xbias ibias vbn vbnc vbd pdn vdd 0 tia_bias

* drive from copies of the post-amplifier loads, 200 uA each
xrp vdd inp 0 sky130_fd_pr__res_high_po w=1.41 l=1.85
xrn vdd inn 0 sky130_fd_pr__res_high_po w=1.41 l=1.85
isigp inp 0 dc 200u ac -0.5
isign inn 0 dc 200u ac 0.5

* followers into the load pair and the offset loop's inputs, whose sink sits on a held input node
xbuf inp inn outp outn vbn vdd 0 tia_buffer
xoffset outp outn sg sg sg2 held imon vcas vbn vbnc vbd pdn lowgain vdd 0 tia_offset
vcas vcas 0 1.2
vheld held 0 0.7

.control
op
let output_cm_v = (v(outp) + v(outn)) / 2
let level_shift_v = (v(inp) + v(inn)) / 2 - output_cm_v
print output_cm_v level_shift_v
ac dec 40 1meg 20g
let gain = abs((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac gain100 find gain at=100meg
let level = gain100 / sqrt(2)
meas ac fbuf when gain=level fall=last
let gain_db = db(gain100)
let bw_mhz = fbuf / 1e6
print gain_db bw_mhz
.endc
.end
