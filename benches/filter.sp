Liftia rail filter

.include ../cells/tia_filter.spice
.param lowgain=0

* supply with a unit ripple
vdd vdd 0 dc {vdd} ac 1
vlowgain lowgain 0 {lowgain*vdd}

* loads of the normal mode, both stages' RD on vddl and both boosters on vddb
iload vddl 0 0.6m
iboost vddb 0 0.1m
xdut vdd vddl vddb lowgain 0 tia_filter

.control
op
let drop_vddl_mv = (v(vdd) - v(vddl)) * 1000
let drop_vddb_mv = (v(vdd) - v(vddb)) * 1000
print drop_vddl_mv drop_vddb_mv
ac dec 40 100k 10g
let load_db = db(v(vddl))
let booster_db = db(v(vddb))
meas ac load_rail_db find load_db at=100meg
meas ac booster_rail_db find booster_db at=100meg
.endc
.end
