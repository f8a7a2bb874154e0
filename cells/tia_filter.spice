* Liftia load supply filter

.subckt tia_filter vdd vddl vddb vss

* RGC load rail
* RD of both stages and the replica filter hang on vddl, so rgcm and rep see the same ripple.
* 150 ohm and 40 pF put the corner near 27 MHz, with 0.1 V dropped at 0.7 mA.
xrl vdd vddl vss sky130_fd_pr__res_high_po w=5.73 l=1.6
xcl vss vddl vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=48 ad=2.9 as=2.9 pd=20.58 ps=20.58

* booster load rail, filtered again
* 500 ohm and 20 pF near 16 MHz, because the main booster's load carries the supply into cgate and,
* through M1, into the main input's 250 fF
xrb vddl vddb vss sky130_fd_pr__res_high_po w=5.73 l=8
xcb vss vddb vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=24 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends tia_filter
