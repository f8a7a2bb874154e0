Liftia model: tia_offset integrator and sink

* The model bench puts the corner header, the cell netlist and the levels of the closed loop (outp_v,
* outn_v, pd_v, sg_v) ahead of these lines.

.param pdn=0 lowgain=0
vdd vdd 0 {vdd}
vpdn pdn 0 {pdn*vdd}
vlowgain lowgain 0 {lowgain*vdd}
vimon imon 0 0.9
vcas vcas 0 1.2
xbias ibias vbn vbnc vbd pdn vdd 0 tia_bias
ibench 0 ibias 10u
ribench ibias 0 10meg

* hold the sink drain at the input level
vdrain drain 0 {pd_v}
xoffset senp senn sg sg sg2 drain imon vcas vbn vbnc vbd pdn lowgain vdd 0 tia_offset

* drive the inputs at the followers' levels, whose own noise the buffer bench gives
* A DC-only servo through the 1 F capacitor adds sg - sg_v to senn, so the operating point holds the sink
* gate where the closed loop puts it, while every AC analysis sees the open loop.
vcm cm 0 {(outp_v + outn_v) / 2}
vacp senp cm dc 0 ac 0.5
vacn acn cm dc 0 ac 0.5 180
vset set 0 {sg_v}
eerror error 0 sg set 1
rservo error servo 1g
cservo servo 0 1
esum senn acn servo 0 1

.control
op
let sink_ua = -1e6 * i(vdrain)
let offset_mv = 1e3 * (v(senp) - v(senn))
print sink_ua offset_mv

ac dec 20 1 1g
write offset_ac.raw v(senp) v(senn) v(sg) i(vdrain)

noise v(sg) vacp dec 20 1k 10g
setplot noise1
write offset_noise.raw onoise_spectrum
.endc
.end
