V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
let half = v(b)
echo "half = $&half"
.endc
