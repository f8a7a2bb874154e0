* Liftia drawn core

.include tia_rgc.spice
.include tia_postamp.spice

.subckt tia_core inm boostm cgatem boostr cgater rgcm rep outp outn vbn vbd pdn vddl vddb vdd vss

* power-down input
* The core needs only the complement (en, high in normal operation) for its booster switches and clamps,
* so one inverter buffers the pin here.
xmpdnn en pdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdnp en pdn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* main and replica input stages
xmain inm rgcm boostm cgatem vbd en en vddl vddb vdd vss tia_rgc
xreplica inr rep boostr cgater vbd en en vddl vddb vdd vss tia_rgc

* replica pre-offset sink, about 33 uA
* Three fingers of the vbd reference's own w=2 finger. Its resistor is not scaled with the vbd reference,
* so it carries 32.5 to 33.1 uA over the corners, which still covers a replica mismatch in either
* direction.
xmpre inr vbd spre vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrpre spre vss vss sky130_fd_pr__res_high_po w=1.41 l=20

* post-amplifier
xpost rgcm rep outp outn vbn vdd vss tia_postamp
.ends tia_core
