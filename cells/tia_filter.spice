* Liftia load supply filter

.subckt tia_filter vdd vddl vddb lowgain vss

* RGC load rail
* RD of both stages and the replica filter hang on vddl, so rgcm and rep see the same ripple.
* 150 ohm and 40 pF put the corner near 27 MHz, with 0.1 V dropped at 0.7 mA.
xrl vdd vddl vss sky130_fd_pr__res_high_po w=5.73 l=1.6
* bypass of the load-rail resistor in the high-input mode
* The mode's 1.4 mA would drop about 0.2 V across 150 ohm and starve the boosters at ss_cold. About
* 30 ohm across it leaves vddl higher than in the normal mode, at the cost of the rail's filter.
xmlgn hioff lowgain vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlgp hioff lowgain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbyp vddl hioff vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
xcl vss vddl vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=48 ad=2.9 as=2.9 pd=20.58 ps=20.58

* booster load rail, filtered again
* 500 ohm and 20 pF near 16 MHz, because the main booster's load carries the supply into cgate and,
* through M1, into the main input's 250 fF
xrb vddl vddb vss sky130_fd_pr__res_high_po w=5.73 l=8
xcb vss vddb vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=24 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends tia_filter
