* stress bench test deck
.include stress_cells.spice
vdd VDD 0 1.8
xdut VDD 0 IN OUT EN refbuf
.control
tran 1n 1u
.endc
.end
