* Liftia front end with its blocks

* signoff drops the blocks that a configuration lists as cells and keeps the others as schematics.
.include ../cells/tia_bias.spice
.include ../cells/tia_core.spice
.include ../cells/tia_filter.spice
.include ../cells/tia_buffer.spice
.include ../cells/tia_offset.spice
.include ../cells/liftia.spice
