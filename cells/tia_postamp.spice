* Liftia post-amplifier

.subckt tia_postamp inp inn outp outn vbn vdd vss

* input pair, outp follows inp
* gain 2 with 0.14 V across each load, so the followers keep their headroom at ss_cold
* lvt keeps the tail 0.45 V above vss at ss_cold, where the RGC outputs sit on the filtered load rail
* L = 0.5 about halves the pair's offset against L = 0.15, for the monitor. With the wider loads it cost
* a quarter of the bandwidth (tt 1214 to 918 MHz on the schematic).
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* loads, 704 ohm at tt, 5.73 um wide for matching
xr1 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=11.14
xr2 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=11.14

* tail, 40 fingers of the vbn reference's own w=4 l=1 finger
* The kit applies its narrow-width and corner shifts to each m copy as to one finger, so the ratio holds at
* every corner. One wide device copied the reference about 10 % high.
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=40 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tia_postamp
