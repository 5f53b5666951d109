* rc_buffer: Y follows A through an ideal buffer and an RC of 10 ps, so delay = RC ln 2 and 20-80% slew = RC ln 4
.subckt rc_buffer A Y VDD VSS
EBUF drive VSS A VSS 1
RFILTER drive Y 10k
CFILTER Y VSS 1f
.ends rc_buffer
