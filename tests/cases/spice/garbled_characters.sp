* stray characters where a device was meant
VIN a 0 1
)R1 a 0 1k
R2 a b 1k
R3 b 0 1k
.control
set num_threads=1
op
let mid = v(b)
echo "mid = $&mid"
.endc
.end
