* Liftia bench fixture

* bench current through a 10 Mohm source impedance
ibias 0 ibias 10u
ribias ibias 0 10meg

* photodiode: junction, series resistance and pad; the bench's current source drives phj
cjunction phj 0 200f
rseries phj pd 10
cpad pd 0 50f

* limiting amplifier input pair as the load, 20 uA into its bias pin
iload 0 ibload 20u
ribload ibload 0 10meg
xload outp outn vddload 0 ibload la_input

* monitor pin held at the bottom of its range
vimon imon 0 0.9

* follower p-well junctions that extraction leaves out
* Magic extracts each follower's p-well over deep n-well as area only (66.4 um2 at 0.12 fF/um2, 8 fF),
* so the rest of the kit's pw2dn diode stands here, outside the drawn cell (an ideal capacitor in a
* drawn cell fails lvs). The diode gives 36.8 fF for the drawn well (66.4 um2, 33.7 um of edge) at its
* largest, ss 1.71 V 85 C with low passives at 0.74 V reverse bias; make junction compares the sum with
* the diode at every corner.
cwellp outp vdd 29f
cwelln outn vdd 29f
