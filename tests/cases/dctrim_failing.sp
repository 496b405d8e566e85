* divider with a measure on a node that does not exist
v1 a 0 pulse(0 1 0 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.control
tran 0.1n 20n
meas tran peak max v(nowhere)
echo "peak = $&peak"
.endc
.end
