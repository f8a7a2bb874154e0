Liftia PRBS7 eye at 1 Gb/s

.include front_end.inc
.include ../cells/la_input.spice
.include fixture.inc
.include prbs7_source.inc
.param iavg=100u ipp=50u pdn=0 lowgain=0

vdd vdd 0 {vdd}
vpdn pdn 0 {pdn*vdd}
vlowgain lowgain 0 {lowgain*vdd}
vddload vddload 0 {vdd}
xdut pd outp outn imon ibias pdn lowgain vdd 0 liftia

.control
* 20-bit lead-in and one measured period from the mean, noiseless
* A 20 ps step limit reads the same eye as 5 ps to within 0.12 ps of jitter and 0.01 mV of height, in a
* quarter of the time, because the eye is read by interpolation between the time points.
save v(outp) v(outn)
tran 5p 155n 0 20p
write prbs.raw v(outp) v(outn)
.endc
.end
