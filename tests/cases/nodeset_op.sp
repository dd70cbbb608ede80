* nets of each kind that the nodeset reader meets
.subckt divider top bottom
r1 top mid 1k
r2 mid bottom 1k
.ends divider
vsup vdd 0 1
xdut vdd 0 divider
rinp vdd inp 1k
rother inp other 1k
rground other 0 1k
.control
op
write nodeset_op.raw all
.endc
.end
