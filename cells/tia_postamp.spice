* Liftia post-amplifier

.subckt tia_postamp inp inn outp outn vbn vdd vss

* input pair, outp follows inp
* gm/ID 16 at 5 uA/um: gain 2 with 0.14 V across each load, so the followers keep their headroom at ss_cold
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* loads
xr1 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=1.85
xr2 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=1.85

* tail, 40 units of the vbn mirror
* One wide device copies the w=4 reference high (narrow-width shift), so the tail carries 410 to 460 uA.
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
.ends tia_postamp
