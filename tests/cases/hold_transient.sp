* dense6t_cell hold transient at ss and -40 C, two supplies below the DRV and one above
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include dense6t_cell_without_diffusion.spice
.temp -40
.option gmin=1e-18 abstol=1e-18

v150 s150 0 0.15
x150 s150 s150 0 s150 0 s150 0 dense6t_cell
v160 s160 0 0.16
x160 s160 s160 0 s160 0 s160 0 dense6t_cell
v180 s180 0 0.18
x180 s180 s180 0 s180 0 s180 0 dense6t_cell
.ic v(x150.q)=0.15 v(x150.qb)=0 v(x160.q)=0.16 v(x160.qb)=0 v(x180.q)=0.18 v(x180.qb)=0

.control
set num_threads=1
* a step of at most 10 ms keeps the 10 s run near a thousand points
tran 1m 10 0 10m uic
let state_150 = v(x150.q) - v(x150.qb)
let state_160 = v(x160.q) - v(x160.qb)
let state_180 = v(x180.q) - v(x180.qb)
meas tran state_150_10ms find state_150 at=10m
meas tran state_150_100ms find state_150 at=100m
meas tran state_150_1s find state_150 at=1
meas tran state_150_10s find state_150 at=10
meas tran state_160_10ms find state_160 at=10m
meas tran state_160_100ms find state_160 at=100m
meas tran state_160_1s find state_160 at=1
meas tran state_160_10s find state_160 at=10
meas tran state_180_10ms find state_180 at=10m
meas tran state_180_100ms find state_180 at=100m
meas tran state_180_1s find state_180 at=1
meas tran state_180_10s find state_180 at=10
.endc
.end
