* Liftia bias distribution

.subckt tia_bias ibias vbn vbnc vbd vdd vss

* bench current input
* gm/ID 9.5 at 5 uA/um, L = 1 for matching
xmin ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpull vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS mirror, 10 uA a unit
* gm/ID 8.8 at 1.6 uA/um
* Every branch below is fed from the bench current through plain mirrors, so there is no zero-current state at power-up.
xmpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpn1 vbnraw vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpn2 vbnraw vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpc vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpd1 vbdraw vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpd2 vbdraw vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* distributed NMOS reference, 20 uA
* gm/ID 12.7 at 5 uA/um. Every vbn mirror is a multiple of w=2 l=0.5 per 10 uA, and the reference is two
* units wide to keep narrow-width error out of the large ratios.
xmvbn vbnraw vbnraw vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode gate, one overdrive above vbn
* gm/ID 4.5 at 10 uA/um, a quarter of the unit W/L
xmvbnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* degenerated reference for the degenerated sinks, 20 uA
* gm/ID 12.8 at 5 uA/um. 8.6 kohm drops 0.17 V, the same drop as every sink it feeds at its own current.
xmvbd vbdraw vbdraw vdeg vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrdeg vdeg vss vss sky130_fd_pr__res_high_po_1p41 l=36

* noise filters, about 1 MHz
* The reference devices' noise would otherwise reach the main input through the sinks across the whole band.
xrfn vbnraw vbn vss sky130_fd_pr__res_high_po w=0.35 l=50
xcfn vbn vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xrfd vbdraw vbd vss sky130_fd_pr__res_high_po w=0.35 l=50
xcfd vbd vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends tia_bias
