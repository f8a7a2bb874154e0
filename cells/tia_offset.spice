* Liftia offset-loop integrator and sink

.subckt tia_offset senp senn ctl sg sg2 drain imon vcas vbn vbnc vbd pdn lowgain vdd vss

* The first stage folds into an NMOS mirror and the second stage is an NMOS common-source device, so o1,
* ctl and sg are referred to vss, the sink's own source, and not to vdd.

* isolate the inputs
* 5.7 kohm against the pair's 1.3 pF puts the input pole near 20 MHz, and the followers see 5.7 kohm at 1 GHz
xrinp senp gp vss sky130_fd_pr__res_high_po_0p35 l=4.8
xrinn senn gn vss sky130_fd_pr__res_high_po_0p35 l=4.8

* drive the fold nodes
* lvt keeps 0.33 V across the tail at ss_cold, 320 um2 gives 0.43 mV sigma on the pair, gm/ID 23 at 0.9 uA
xm1 f1 gp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2 f2 gn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 0.15 of the unit W/L, about 1.9 uA at tt
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78

* source the fold nodes
* 5/6 of the pb diode, so each cascode carries a third of the fold current and stays on under mismatch.
* At gm/ID 4 the two sources add about 0.3 mV sigma at the input, and Vdsat reaches 0.45 V at ss_hot.
xm3 f1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 f2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode into o1 and the mirror
* gm/ID 14 at 0.5 uA, with a small gate because its Cgs loads the fold node
xm5 o1 vbpc f1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 d2 vbpc f2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror to o1
* W/L of 1/11 keeps d2 low enough for xm6 at ff 85 C, where the mirror's Vgs is highest (87 mV left).
* The 22 um2 gate adds about 0.22 mV sigma at the input. The least return difference moves by 0.01 for
* mirror areas from 16 to 40 um2.
xm7 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=16 ad=0.41 as=0.41 pd=3.38 ps=3.38
xm8 o1 d2 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=16 ad=0.41 as=0.41 pd=3.38 ps=3.38

* bias the fold sources
* a copy of the tail current, cascoded so that the fold current moves little with vdd
xmpb1 pbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
xmpb2 pb vbnc pbn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=20 ad=1.39 as=1.39 pd=10.18 ps=10.18

* bias the cascodes
* A pfet_01v8 diode sits one threshold step above the lvt cascodes, which leaves the fold sources 0.52 to
* 0.66 V at the four corners and moves with both thresholds.
xmcb vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
xmcp vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

* drive the output
* gm2 of 1.2 to 1.6 mS at 110 to 130 uA places the output pole with the sg filter near 70 MHz
xm9 ctl o1 vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 16 times the load diode
xm10 ctl pbl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* bias the output load
* half the W/L of a vbn finger, cascoded, about 5 uA
* A whole finger doubles the output stage's current and costs 7 dB of supply rejection at 2.5 MHz.
xmlb1 pln vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb2 pbl vbnc pln vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlp pbl pbl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 ad=0.73 as=0.73 pd=5.58 ps=5.58

* integrate on the Miller capacitor
* 1.55 kohm, about twice 1/gm2, puts the left-half-plane zero near 7 MHz at tt, 13 to 18 times the highest
* crossover.
* A larger resistor flattens the loop gain at a few MHz and a smaller one leaves the first stage's lag
* uncorrected; both lower the least return difference.
xrz o1 cz vss sky130_fd_pr__res_high_po_1p41 l=5.5
* 25.8 pF sets f_u = gm1/(2 pi Cc) to 90 to 180 kHz over the corners
xcc cz ctl sky130_fd_pr__cap_mim_m3_1 w=114 l=113

* filter the sink gate
* 3.0 pF bounds the second stage's noise on sg, which the sink turns into input current
xcf sg vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39

* sink the average input current
* ten separate fingers, so that the monitor's one-finger copy is judged against each draw
* 3.8 uA/um at 230 uA with L = 1, the area that keeps the copy's mismatch under 1 %
xmsink0 drain sg ssink vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsink1 drain sg ssink vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsink2 drain sg ssink vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsink3 drain sg ssink vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsink4 drain sg ssink vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsink5 drain sg ssink vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsink6 drain sg ssink vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsink7 drain sg ssink vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsink8 drain sg ssink vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsink9 drain sg ssink vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 0.99 kohm drops 0.23 V at 230 uA. A 5.73 um wide resistor keeps the heads' mismatch, which the copy
* would see, to a quarter of a 1.41 um one.
xrsink ssink vss vss sky130_fd_pr__res_high_po w=5.73 l=16.4

* second loop-sink section, for the high-input mode and for overload
* Three times the first section at the same gate: 10 fingers of w=2.7 l=0.15 for three times its W/L,
* over three of its resistors in parallel. Its gate sg2 is sg in the high-input mode, where it takes
* three quarters of the mode's light and sg stays in the normal mode's range, and sg3 in the normal mode.
* The resistors set the current, so the short channel costs no ratio and puts only 27 um of drain on
* the input.
xmsec drain sg2 ssec vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 m=10 ad=0.78 as=0.78 pd=6.18 ps=6.18
xrsec0 ssec vss vss sky130_fd_pr__res_high_po w=5.73 l=16.4
xrsec1 ssec vss vss sky130_fd_pr__res_high_po w=5.73 l=16.4
xrsec2 ssec vss vss sky130_fd_pr__res_high_po w=5.73 l=16.4

* overload section, seven times the first, gate sg3 in both modes
* With the second section it takes about 1 mA of light in the normal mode once sg passes the follower's
* shift, with sg 0.1 V below the rail at ss_cold. The second section alone gave only about 0.3 mA with
* sg at the rail there. It stays off in the high-input mode, so the mode's loop gain and the offset-loop
* hump don't grow with it.
xmovl drain sg3 sovl vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 m=10 ad=1.83 as=1.83 pd=12.88 ps=12.88
xrovl0 sovl vss vss sky130_fd_pr__res_high_po w=5.73 l=16.4
xrovl1 sovl vss vss sky130_fd_pr__res_high_po w=5.73 l=16.4
xrovl2 sovl vss vss sky130_fd_pr__res_high_po w=5.73 l=16.4
xrovl3 sovl vss vss sky130_fd_pr__res_high_po w=5.73 l=16.4
xrovl4 sovl vss vss sky130_fd_pr__res_high_po w=5.73 l=16.4
xrovl5 sovl vss vss sky130_fd_pr__res_high_po w=5.73 l=16.4
xrovl6 sovl vss vss sky130_fd_pr__res_high_po w=5.73 l=16.4

* sg shifted down by a follower on one vbn finger
* An lvt follower of the sinks' own length drops about 0.67 V at 10 uA in the normal range, which keeps
* both sections off there at every corner (a few microamperes at ss_hot), and about 0.78 V with sg near
* the rail, where they carry the overload.
xmsf vdd sg sg3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsfb sg3 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second section's gate, sg3 in the normal mode and sg in the high-input mode
xmsgn sg lg_t sg2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsgp sg lg_b sg2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsfn sg3 lg_b sg2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsfp sg3 lg_t sg2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* monitor: a tenth of the loop sink
* One finger of the sink over ten series copies of its resistor, heads included, so the ratio holds at
* every corner.
xmcopy xcopy sg scopy vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrcopy0 scopy rcopy1 vss sky130_fd_pr__res_high_po w=5.73 l=16.4
xrcopy1 rcopy1 rcopy2 vss sky130_fd_pr__res_high_po w=5.73 l=16.4
xrcopy2 rcopy2 rcopy3 vss sky130_fd_pr__res_high_po w=5.73 l=16.4
xrcopy3 rcopy3 rcopy4 vss sky130_fd_pr__res_high_po w=5.73 l=16.4
xrcopy4 rcopy4 rcopy5 vss sky130_fd_pr__res_high_po w=5.73 l=16.4
xrcopy5 rcopy5 rcopy6 vss sky130_fd_pr__res_high_po w=5.73 l=16.4
xrcopy6 rcopy6 rcopy7 vss sky130_fd_pr__res_high_po w=5.73 l=16.4
xrcopy7 rcopy7 rcopy8 vss sky130_fd_pr__res_high_po w=5.73 l=16.4
xrcopy8 rcopy8 rcopy9 vss sky130_fd_pr__res_high_po w=5.73 l=16.4
xrcopy9 rcopy9 vss vss sky130_fd_pr__res_high_po w=5.73 l=16.4

* monitor: a tenth of the second and overload sections, in both modes
* One finger of each over ten times its share of resistor, never the extra input bias sinks, which are
* matched on main and replica and so take no loop current. 3.3 and 1.43 kohm are single bodies of 57.66
* and 23.98 um.
xmscopy xcopy sg2 sscopy vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.78 as=0.78 pd=6.18 ps=6.18
xrscopy sscopy vss vss sky130_fd_pr__res_high_po w=5.73 l=57.66
xmocopy xcopy sg3 socopy vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.83 as=1.83 pd=12.88 ps=12.88
xrocopy socopy vss vss sky130_fd_pr__res_high_po w=5.73 l=23.98

* monitor: a tenth of the replica's pre-offset balance
* An exact copy of the pre-offset sink in tia_core, finger by finger, its current divided by ten in a PMOS
* mirror and taken from the copy's drain node xcopy
xmprec0 pdiode_c vbd sprec vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmprec1 pdiode_c vbd sprec vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmprec2 pdiode_c vbd sprec vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrprec sprec vss vss sky130_fd_pr__res_high_po w=1.41 l=20
xmprecc pdiode vcas pdiode_c vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* lvt at 3.4 uA a finger keeps pdiode near 1.0 V, above the cascode's saturation at ss_cold. 32 um2 a
* finger halves the divider's mismatch against 8 um2, to about 2.5 % of the monitor current at 50 uA.
xmpdiv0 pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpdiv1 pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpdiv2 pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpdiv3 pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpdiv4 pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpdiv5 pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpdiv6 pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpdiv7 pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpdiv8 pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpdiv9 pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpout xcopy pdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* monitor cascode into the pin
* Both cascodes take the replica's common-gate bias (vcas), so xcopy and pdiode_c sit near the replica
* input's level, which is the level of pd, at every corner. The pin can then go from 0.9 to 1.5 V.
* w=8 carries the high-input mode's 100 uA at about the replica M1's density; at w=4 the copy of the
* first section fell out of saturation at ss_hot and 1 mA.
xmcasc imon vcas xcopy vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* power-down input, true and complement
xminv1n pdn_b pdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminv1p pdn_b pdn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminv2n pdn_t pdn_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminv2p pdn_t pdn_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* lowgain input, true and complement
xmlg1n lg_b lowgain vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlg1p lg_b lowgain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlg2n lg_t lg_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlg2p lg_t lg_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power down: output and sink gates to vss, PMOS gates to vdd
xmoffctl ctl pdn_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffsg sg pdn_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffsg2 sg2 pdn_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffsg3 sg3 pdn_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffpb pb pdn_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffpbl pbl pdn_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffpd pdiode pdn_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tia_offset
