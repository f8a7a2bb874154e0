Liftia input-referred noise to 1 GHz

.include front_end.inc
.include ../cells/la_input.spice
.include fixture.inc
.param iavg=100u pdn=0 lowgain=0

vdd vdd 0 {vdd}
vpdn pdn 0 {pdn*vdd}
vlowgain lowgain 0 {lowgain*vdd}
vddload vddload 0 {vdd}
xdut pd outp outn imon ibias pdn lowgain vdd 0 liftia
iphoto 0 phj dc {iavg} ac 1

.control
* output noise, integrated over the band
noise v(outp, outn) iphoto dec 20 1k 1g
setplot noise2
let vnoise = onoise_total

* transimpedance at 100 MHz in the same run
ac lin 1 100meg 100meg
let zt100 = abs(v(outp) - v(outn))
let in_rms_na = noise2.vnoise / zt100 * 1e9
let vnoise_uv = noise2.vnoise * 1e6
print in_rms_na vnoise_uv
.endc
.end
