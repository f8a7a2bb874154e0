* Liftia drawn core

.include tia_rgc.spice
.include tia_postamp.spice

.subckt tia_core inm boostm cgatem boostr cgater rgcm rep outp outn sg sg2 vbn vbd pdn lowgain vddl vddb vdd vss

* power-down input
* The booster switches take the complement (en, high in normal operation) straight from the pin.
xmpdnn en pdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdnp en pdn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* lowgain input, true (hion) and complement (hioff)
xmlgn1 hioff lowgain vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlgp1 hioff lowgain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlgn2 hion hioff vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlgp2 hion hioff vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias-not-good detector
* nbg stays high until both vbd and vbn pass about a threshold voltage. The stack is a vbn finger under
* a vbd finger, about 10 uA at the working level, against a pull-up of 1 to 2 uA, so mismatch never
* leaves nbg between the rails. A stack of w=1 l=0.5 devices did in 3 of 30 samples at ff_cold.
xmbgd nbg vbd bgmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbgn bgmid vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbgp nbg vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* replica clamp gate, NOR of pdn and nbg
* The replica sees no light, so its clamp releases as soon as the bias is good.
xmrcn1 rcl pdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrcn2 rcl nbg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrcp1 rcmid pdn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrcp2 rcl nbg rcmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loop-sink floor, about 100 uA of loop sink
* One finger of the loop sink over ten times its shared resistor carries a tenth of the sink, against
* 10 uA from one vbn finger through a PMOS mirror. trip falls once the sink passes the floor. At
* power-up the bias can be good while the input sink still carries only two thirds of its current
* (ss_cold, supply still rising), so the floor must cover the rest of 200 uA of light, not just the
* dark level of 33 uA.
xmfn fref vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfp fref fref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfo trip fref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Hold trip high while the floor's reference is still off at power-up. Left to leakage it sat near
* mid-rail at tt, and the latch let go as soon as the bias was good, with vdd near 1.05 V. The pull-up
* adds 1 to 2 uA to the 10 uA reference at full supply.
xmfpu trip vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmfc trip sg sfloor vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 10 kohm, ten times the loop sink's w=5.73 l=16.4
xrfc sfloor vss vss sky130_fd_pr__res_high_po w=0.69 l=20.15
* One finger of the second loop-sink section (gate sg2, ten fingers over a third of the loop sink's
* resistor) over a third of this copy's resistor copies a tenth of that section too.
xmfc2 trip sg2 sfloor2 vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.78 as=0.78 pd=6.18 ps=6.18
xrfc2 sfloor2 vss vss sky130_fd_pr__res_high_po w=0.69 l=5.97
* In the high-input mode five more vbn fingers raise the floor to about 0.6 mA, the input sinks' share
* of 1 mA of light, so the clamp holds through the wake-up until the loop takes the rest.
xmfn2 fref vbn fsw vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfsw fsw hion vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* main clamp latch
* hold = pdn or nbg or (hold and trip). pdn or a bias not yet good sets it, so its state at power-up is
* set too, and it resets once the loop sink passes the floor. The input sinks alone carry only about
* 15 uA over 200 uA of light at ss_cold, so the clamp holds until the offset loop, seeing M1 off and
* rgcm at vddl, has raised sg. Below about 65 uA of light the loop sink settles under the floor, and
* the latch keeps the clamp released.
xmlhn1 mcl pdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlhn2 mcl nbg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlhn3 mcl hold lhmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlhn4 lhmid trip vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlhp1 lhp1 pdn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlhp2 lhp2 nbg lhp1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlhp3 mcl hold lhp2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlhp4 mcl trip lhp2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlin hold mcl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlip hold mcl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* main and replica input stages
xmain inm rgcm boostm cgatem vbd en mcl hion hioff vddl vddb vdd vss tia_rgc
xreplica inr rep boostr cgater vbd en rcl hion hioff vddl vddb vdd vss tia_rgc

* replica pre-offset sink, about 33 uA
* Three fingers of the vbd reference's own w=2 finger. Its resistor is not scaled with the vbd reference,
* so it carries 32.5 to 33.1 uA over the corners, which still covers a replica mismatch in either
* direction.
xmpre inr vbd spre vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrpre spre vss vss sky130_fd_pr__res_high_po w=1.41 l=20

* post-amplifier
xpost rgcm rep outp outn vbn vdd vss tia_postamp
.ends tia_core
