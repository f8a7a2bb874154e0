* Liftia regulated-cascode input stage

.subckt tia_rgc in out boost cgate vbd vdd vss

* common-gate device, 6 uA/um
xm1 out cgate in vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58


* booster, 3 uA/um
* The source resistor sets the booster gain near RB/RE, so the gain moves little with the drop across RB.
xmb boost in bdeg vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrb vdd boost vss sky130_fd_pr__res_high_po w=1.41 l=16
xre bdeg vss vss sky130_fd_pr__res_high_po w=1.41 l=5.3

* load, 0.4 V at 250 uA
xrd vdd out vss sky130_fd_pr__res_high_po w=1.41 l=5.75

* degenerated input bias sink, 11 units of the vbd reference
xms in vbd sdeg vss sky130_fd_pr__nfet_01v8 w=44 l=0.5 ad=12.8 as=12.8 pd=88.6 ps=88.6
xrs sdeg vss vss sky130_fd_pr__res_high_po w=5.73 l=12.5
.ends tia_rgc
