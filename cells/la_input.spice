* Limiting amplifier first stage, used as the front end's load

.subckt la_input inp inn vdd vss ib

* bias, ten times the ib current in the tail
* gm/ID 12.5 at 5 uA/um
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt tail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* gm/ID 21 at 3.5 uA/um leaves the tail 0.18 V at ss_cold with 0.8 V at the inputs
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58

* loads, 0.2 V at 100 uA
xr1 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xr2 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=7.5
.ends la_input
