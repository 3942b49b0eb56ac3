* POTQ core with its leaf cells, as the drawn core is compared
.include ../build/netlist/cdu.spice
.include ../build/netlist/zcopy.spice
.include ../build/netlist/ota.spice
.include potq_core.spice
