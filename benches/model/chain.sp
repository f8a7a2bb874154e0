Liftia model: the whole circuit on transistors

* The model bench puts the corner header, the cell netlist, the top level, the fixture and iavg ahead of
* these lines.

.param pdn=0 lowgain=0
vdd vdd 0 {vdd}
vpdn pdn 0 {pdn*vdd}
vlowgain lowgain 0 {lowgain*vdd}
vddload vddload 0 {vdd}
xdut pd outp outn imon ibias pdn lowgain vdd 0 liftia
iphoto 0 phj dc {iavg} ac 1

.control
ac dec 40 1k 20g
write chain_ac.raw v(outp) v(outn)

noise v(outp, outn) iphoto dec 20 1k 10g
setplot noise1
write chain_noise.raw onoise_spectrum inoise_spectrum
.endc
.end
