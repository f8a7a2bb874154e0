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
