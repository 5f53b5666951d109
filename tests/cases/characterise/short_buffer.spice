* short_buffers: Y settles at 95.1% and at 94.9% of A, just inside and just outside the settling limit
.subckt short_buffer_951 A Y VDD VSS
EBUF drive VSS A VSS 0.951
RFILTER drive Y 10k
CFILTER Y VSS 1f
.ends short_buffer_951

.subckt short_buffer_949 A Y VDD VSS
EBUF drive VSS A VSS 0.949
RFILTER drive Y 10k
CFILTER Y VSS 1f
.ends short_buffer_949
