* resistor with one node
VIN a 0 1
R1 a
.control
set num_threads=1
op
.endc
.end
