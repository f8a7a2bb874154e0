* Liftia bias distribution

.subckt tia_bias ibias vbn vbnc vbd pdn vdd vss

* Every cascode gate here is ibias itself or vpc, and vpc draws its current from the bench diode, not
* from the PMOS mirror. Never take a cascode gate from vbnc or another output, because the mirror would
* then feed its own cascode and could stay off from 0 V.

* bench current input
* Self-biased cascode. 0.34 V across xrcn (0.28 to 0.42 V over the corners) lifts the cascode gates
* above ngate and leaves xmin at least 0.14 V above saturation.
* gm/ID 12.6 at 2.5 uA/um, L = 1 for matching
xmin nmid ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* four times the W/L of xmin, so that the cascode's own Vgs takes little of the drop across xrcn
xminc ngate ibias nmid vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 34 kohm
xrcn ibias ngate vss sky130_fd_pr__res_high_po w=0.35 l=34

* pull-down into the PMOS mirror
* a copy of the input pair, so xmpull sits at the drain voltage of xmin
xmpull npull ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpullc vbp ibias npull vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS cascode gate, 5 uA, one finger of xmin
xmpb nbias ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpbc vpc ibias nbias vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/ID 4.8 at 2.5 uA/um, far enough below the cascodes' own drive to hold the mirror drains
* 0.27 to 0.42 V below vdd over the corners
xmpcd vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS mirror, 10 uA a unit
* The units are pfet_01v8 and only the cascodes lvt. With lvt units the input cascode falls into triode
* at ff 85 C, where an lvt unit has 0.46 V of Vsg against 0.2 V of Vdsat. A pfet_01v8 unit keeps vbp
* at 0.53 V at ss -40 C, enough for the cascoded pull-down.
* gm/ID 15.7 at 0.21 uA/um, about 1.3 % sigma a unit from the wide gate
* lvt cascodes at gm/ID 14.5 and 0.42 uA/um, Vdsat at most 0.12 V
xmpd pref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmpdc vbp vpc pref vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* vbn branch, 20 uA
xmpn1 pn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmpn2 pn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmpnc vbnraw vpc pn vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58

* vbnc branch, 10 uA
xmpc pc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmpcc vbnc vpc pc vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* vbd branch, 20 uA
xmpd1 pdg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmpd2 pdg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmpdgc vbdraw vpc pdg vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58

* distributed NMOS reference, 20 uA
* gm/ID 12.8 at 2.5 uA/um. Every vbn mirror is built of this w=4 l=1 finger, 10 uA each, so that the
* ratios hold at every corner. L = 1 keeps the post-amplifier tail, whose drain sits 0.32 V below this
* diode's at ss_cold, within 4 % of its ratio.
xmvbn vbnraw vbnraw vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode gate, one overdrive above vbn
* gm/ID 4.5 at 10 uA/um, an eighth of the finger's W/L
xmvbnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* degenerated reference for the degenerated sinks, 20 uA
* gm/ID 12.5 at 5 uA/um. 8.6 kohm drops 0.17 V, the same drop as every sink it feeds at its own current.
xmvbd vbdraw vbdraw vdeg vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdeg vdeg vss vss sky130_fd_pr__res_high_po_1p41 l=36

* noise filters, about 1 MHz
* The reference devices' noise would otherwise reach the main input through the sinks across the whole band.
xrfn vbnraw vbn vss sky130_fd_pr__res_high_po w=0.35 l=50
xcfn vbn vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xrfd vbdraw vbd vss sky130_fd_pr__res_high_po w=0.35 l=50
xcfd vbd vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* power-down input, true and complement
xminv1n pdn_b pdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminv1p pdn_b pdn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminv2n pdn_t pdn_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminv2p pdn_t pdn_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power down: bench current to vss, NMOS gates to vss, PMOS gates to vdd
xmoffin ibias pdn_t vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoffvbn vbn pdn_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffvbnc vbnc pdn_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffvbd vbd pdn_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffvbp vbp pdn_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffvpc vpc pdn_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tia_bias
