* Liftia drawn core

.include tia_rgc.spice
.include tia_postamp.spice

.subckt tia_core inm boostm cgatem boostr cgater rgcm rep outp outn vbn vbd vdd vss

* main and replica input stages
xmain inm rgcm boostm cgatem vbd vdd vss tia_rgc
xreplica inr rep boostr cgater vbd vdd vss tia_rgc

* replica pre-offset sink, about 34 uA
* Its resistor is not scaled with the vbd reference, so it carries 33.5 to 34 uA, which still covers
* a replica mismatch in either direction.
xmpre inr vbd spre vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrpre spre vss vss sky130_fd_pr__res_high_po w=1.41 l=20

* post-amplifier
xpost rgcm rep outp outn vbn vdd vss tia_postamp
.ends tia_core
