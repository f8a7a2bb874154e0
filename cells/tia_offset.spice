* Liftia offset-loop integrator and sink

.subckt tia_offset senp senn ctl sg drain vbn vbnc vdd vss

* The OTA output is ctl. The filter capacitor and the sink gate are on sg, and the product top joins the two.

* isolate the inputs
* 19.9 kohm against the pair's gate capacitance puts a pole near 6 MHz, over 20 times the loop crossover
xrinp senp gp vss sky130_fd_pr__res_high_po_0p35 l=19
xrinn senn gn vss sky130_fd_pr__res_high_po_0p35 l=19

* drive the input pair
* lvt keeps 0.28 V across the tail at 0.80 V common mode at ss -40 C, and 320 um2 gives 0.45 mV sigma on the pair
* gm/ID is 24 at 0.75 uA
xm1 o1 gp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2 d2 gn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

* mirror the pair current
* gm/ID of 5.7 refers the load's mismatch to 0.3 mV at the input
* An lvt load is used because a pfet_01v8 load needs 1.26 V of Vsg at ss -40 C, which leaves the pair
* less than 50 mV above saturation at 0.90 V common mode.
xm3 o1 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias the tail
* W/L of 0.6 is 0.15 of the unit, 1.5 uA
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78

* drive the output
* current density matched to the load, so o1 sits within 30 mV of d2 and the systematic offset stays under 0.2 mV
* gm2 is about 180 uS at 30 uA
xm6 ctl o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
* 1.6 uA/um keeps xm7 at least 70 mV above saturation at both cold corners
xm7c ctl vbnc m7 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* three units, 30 uA
xm7 m7 vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* integrate on the Miller capacitor
* 11.9 kohm stays above 1/gm2 (5.8 kohm at ss 85 C) and leaves a left-half-plane zero near 0.9 MHz
xrz o1 cz vss sky130_fd_pr__res_high_po_0p69 l=24
* 25.8 pF sets f_u = gm1/(2 pi Cc) to 108 kHz, 94 to 128 kHz over the corners
xcc cz ctl sky130_fd_pr__cap_mim_m3_1 w=114 l=113

* filter the sink gate
* 3.0 pF against 1/gm2 places the pole at 9 MHz or more, over 40 times the loop crossover
xcf sg vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39

* sink the average input current
* 7.7 uA/um at 230 uA holds Vdsat to 0.19 V at ss 85 C
xmsink drain sg ssink vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
* 0.99 kohm drops 0.23 V at 230 uA, which leaves 78 mV above saturation with the drain at 0.50 V
xrsink ssink vss vss sky130_fd_pr__res_high_po_1p41 l=3.1
.ends tia_offset
