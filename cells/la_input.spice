* Limiting amplifier first stage, used as the front end's load

.subckt la_input inp inn vdd vss ib

* bias, ten times the ib current in the tail
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt tail ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input pair
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* loads
xr1 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=8
xr2 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=8
.ends la_input
