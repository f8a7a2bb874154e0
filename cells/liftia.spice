* Liftia front end top

* This file includes no block. The benches include them through benches/front_end.inc, and the model bench
* takes them from signoff's cell netlist, because ngspice keeps the first .subckt of a name and a block
* included here ahead of that netlist would hide the extracted tia_core.

.subckt liftia_open pd outp outn boostm cgatem boostr cgater ctl sg imon ibias pdn lowgain vdd vss

* bias
xbias ibias vbn vbnc vbd pdn vdd vss tia_bias

* filtered rails for the RGC loads
xfilter vdd vddl vddb lowgain vss tia_filter

* input stages and post-amplifier
xcore pd boostm cgatem boostr cgater rgcm rep postp postn sg sg2 vbn vbd pdn lowgain vddl vddb vdd vss tia_core

* replica filter, about 22 MHz against the 1.6 kohm replica load
* Most of it returns to vddl, the rail of both loads, so rep follows the same ripple as rgcm. 8 %
* returns to vss: above the filter's corner rgcm follows vddl only in part, through its own capacitance
* to vss, and this part makes rep follow it alike. On the schematic, with the share scanned from 0 to
* 17 %, this 8 % took the worst in-band supply gain from -21.1 to -25.3 dB (ss_cold, 200 uA).
xcf rep vddl sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xcfs rep vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5

* output followers
xbuf postp postn outp outn vbn vdd vss tia_buffer

* offset loop, sinking at the main input, and the average-current monitor
xoffset outp outn ctl sg sg2 pd imon cgater vbn vbnc vbd pdn lowgain vdd vss tia_offset

.ends liftia_open

.subckt liftia pd outp outn imon ibias pdn lowgain vdd vss
xopen pd outp outn boost boost boostr boostr sg sg imon ibias pdn lowgain vdd vss liftia_open
.ends liftia
