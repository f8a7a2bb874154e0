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
* Magic extracts the followers' p-well over deep n-well as area only, so the rest of the kit's pw2dn
* diode stands here, outside the drawn cell (an ideal capacitor in a drawn cell fails lvs). 69 fF is the
* diode's .ac capacitance at its largest (ss 1.71 V 85 C, low passives, 0.74 V reverse bias) for a
* 140 um2 well with 48 um of edge; make junction compares the sum with the diode at every corner.
cwellp outp vdd 69f
cwelln outn vdd 69f
