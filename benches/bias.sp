Liftia bias block copy ratios

.param pdn=0

vdd vdd 0 {vdd}
vpdn pdn 0 {pdn*vdd}

* bench current through a 10 Mohm source impedance, as the fixture feeds it
ibias 0 ibias 10u
ribias ibias 0 10meg
xdut ibias vbn vbnc vbd pdn vdd 0 tia_bias

* one vbn finger of the sinks, its drain held at 0.6 V
vfinger finger 0 0.6
xfinger finger vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* a vbn finger under a vbnc cascode, as the offset loop's bias copies are built
vcascoded cascoded 0 1.2
xcopy copy vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascode cascoded vbnc copy 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* two fingers of the degenerated sinks over a copy of the vbd reference's resistor
vsink sink 0 0.6
xsink1 sink vbd sdeg 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink2 sink vbd sdeg 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsink sdeg 0 0 sky130_fd_pr__res_high_po_1p41 l=36

.control
op

* copied currents over what each copy should carry
let vbn_ratio = -i(vfinger) / 10u
let vbnc_ratio = -i(vcascoded) / 10u
let vbd_ratio = -i(vsink) / 20u
let supply_ua = -i(vdd) * 1e6
echo "vbn_ratio = $&vbn_ratio"
echo "vbnc_ratio = $&vbnc_ratio"
echo "vbd_ratio = $&vbd_ratio"
echo "supply_ua = $&supply_ua"
.endc
.end
