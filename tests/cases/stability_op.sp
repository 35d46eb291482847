stability test: 1 V across 1k and 1k, with a subcircuit of 1k and 1k on the middle node
v1 a 0 1
r1 a b 1k
r2 b 0 1k
x1 b c sub
.subckt sub p q
r3 p q 1k
r4 q 0 1k
.ends
.control
op
set filetype=ascii
write $rawfile
.endc
.end
