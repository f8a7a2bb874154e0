* Liftia post-amplifier

.subckt tia_postamp inp inn outp outn vbn vdd vss

* input pair, outp follows inp
* gm/ID 16 at 5 uA/um: gain 2 with 0.14 V across each load, so the followers keep their headroom at ss_cold
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* loads
xr1 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=1.85
xr2 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=1.85

* tail, 40 fingers of the vbn reference's own w=2 finger
* The kit bins each m copy as its own finger, so the ratio holds at every corner. One w=80 device copied
* the reference about 10 % high from its narrow-width shift.
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=40 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tia_postamp
