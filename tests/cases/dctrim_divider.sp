* divider with one measure
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
let ratio = v(b)/v(a)
echo "ratio = $&ratio"
.endc
.end
