* Liftia output source followers

.subckt tia_buffer inp inn outp outn vbn vdd vss

* followers in an isolated p-well, body on source
* gm/ID 20 at 3.4 uA/um keeps Vgs near 0.66 V at ss_cold, so the outputs stay above 0.8 V
xm1 vdd inp outp outp sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xm2 vdd inn outn outn sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58

* sinks, 30 fingers of the vbn reference's own w=4 l=1 finger each
xm3 outp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=30 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 outn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=30 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tia_buffer
