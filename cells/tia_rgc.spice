* Liftia regulated-cascode input stage

.subckt tia_rgc in out boost cgate vbd switch clamp hion hioff vddl vddb vdd vss

* common-gate device
* gm/ID 19 at 6 uA/um, fT 11 GHz; its 55 fF of gate load puts the booster drain pole near 0.7 GHz with RB
xm1 out cgate in vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* booster
* gm/ID 19 at 6 uA/um, which keeps the input node low at ss_cold
* The source resistor sets the booster gain near RB/RE (2.6), so the gain moves little with the drop across RB
* and the booster loop stays well damped from ss_cold to ff_cold.
xmb boost in bdeg vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* RB and RE are each two series halves, for the interleaved layout. The second half brings a second
* pair of contact heads (about 221 ohm at 1.41 um), so each half is shortened to keep the single
* resistor's value at tt: RB 7.4 um for 16 um, RE 2.05 um for 5.3 um.
xrb1 vddb rb_middle vss sky130_fd_pr__res_high_po w=1.41 l=7.4
xrb2 rb_middle boost vss sky130_fd_pr__res_high_po w=1.41 l=7.4
xre1 bdeg re_middle vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xre2 re_middle bsw vss sky130_fd_pr__res_high_po w=1.41 l=2.05

* power-down switch in the booster's source leg
* 10/0.15 is 42 to 101 ohm over the corners, at most 6 % of RE, so the booster gain moves by about 5 %
xmsw bsw switch vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* load, 0.4 V at 250 uA
* 5.73 um wide, so the contact heads, whose mismatch the offset loop turns into monitor error, are a
* small part of a wide body. Two halves of 12.86 um make 1.6 kohm at tt.
xrd1 vddl rd_middle vss sky130_fd_pr__res_high_po w=5.73 l=12.86
xrd2 rd_middle out vss sky130_fd_pr__res_high_po w=5.73 l=12.86

* degenerated input bias sink
* 22 fingers of the vbd reference's own w=2 finger at its gm/ID of 12.5 and 5 uA/um, 0.17 V across the resistor
xms in vbd sdeg vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=22 ad=0.58 as=0.58 pd=4.58 ps=4.58
* halves of 5.61 um stand for the single 12.5 um resistor, shortened for the second pair of heads (about 59 ohm)
xrs1 sdeg rs_middle vss sky130_fd_pr__res_high_po w=5.73 l=5.61
xrs2 rs_middle vss vss sky130_fd_pr__res_high_po w=5.73 l=5.61

* high-input mode: RD shunt
* One PMOS from vddl, its source on the rail so that its gate swings the whole supply. With RD the stage
* reads about 0.46 kohm at tt (0.37 to 0.66 kohm over the corners, in the rgc bench), so with M1 at 0.69 mA
* rgcm sits no lower than in the normal mode. A switch in series with a resistor needs several times the
* width for the same on resistance, and its drain or the resistor's body on the output cost up to 12 % of
* the normal-mode bandwidth at tt.
xmhsh out hioff vddl vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* high-input mode: extra input bias sink
* Twice the normal sink, 44 fingers over the two halves twice in parallel, 0.44 mA, so M1 carries
* about 0.69 mA and stays on at 1.5 mA peaks of light. The switch in its drain keeps the 88 um of sink
* drain off the input in the normal mode; 10/0.15 drops about 30 mV at 0.44 mA.
xmhsw in hion hsd vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmhs hsd vbd hdeg vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=44 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrhs1 hdeg hs_middle1 vss sky130_fd_pr__res_high_po w=5.73 l=5.61
xrhs2 hs_middle1 vss vss sky130_fd_pr__res_high_po w=5.73 l=5.61
xrhs3 hdeg hs_middle2 vss sky130_fd_pr__res_high_po w=5.73 l=5.61
xrhs4 hs_middle2 vss vss sky130_fd_pr__res_high_po w=5.73 l=5.61

* power-down clamp to vdd
* With the booster off, cgate rests at vddb and M1 is off, so the clamp carries the photocurrent.
* 24/0.15 is about 170 ohm at ss 85 C, so pd stays within 0.3 V of vdd at 1.5 mA peaks in the
* high-input mode. It adds about 12 fF to the input when off.
xmclamp in clamp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends tia_rgc
