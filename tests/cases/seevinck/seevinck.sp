dense6t static noise margin by Seevinck's rotated-axis circuit
xa bl blb wl vdd 0 vdd 0 dense6t_cell
xb bl blb wl vdd 0 vdd 0 dense6t_cell
vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}

* rotated axis u, swept as a fraction of vdd
vfraction fraction 0 0
eu u 0 fraction 0 {vdd}

* Each instance serves as one half-cell. Its input node is held by an ideal
* source, so only the inverter that drives the other node, with its access
* device, sets the solution. With u = (q - qb)/sqrt(2), half-cell a has
* q = sqrt(2) u + qb and half-cell b has qb = q - sqrt(2) u.
ba xa.q 0 v = sqrt(2)*v(u) + v(xa.qb)
bb xb.qb 0 v = v(xb.q) - sqrt(2)*v(u)

* rotated v = (q + qb)/sqrt(2) of each curve, and the gap between them
bva va 0 v = v(u) + sqrt(2)*v(xa.qb)
bvb vb 0 v = sqrt(2)*v(xb.q) - v(u)
bgap gap 0 v = v(va) - v(vb)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* read bias
dc vfraction -0.8 0.8 0.0005
meas dc read_cross1 when v(gap)=0 cross=1
meas dc read_cross2 when v(gap)=0 cross=2
meas dc read_cross3 when v(gap)=0 cross=3
meas dc read_top max v(gap) from=$&read_cross1 to=$&read_cross2
meas dc read_bottom min v(gap) from=$&read_cross2 to=$&read_cross3
let read_lobe1 = abs(read_top)/sqrt(2)
let read_lobe2 = abs(read_bottom)/sqrt(2)
print read_lobe1 read_lobe2
wrdata read_gap.txt v(gap)

* hold bias
alter vwl dc=0
dc vfraction -0.8 0.8 0.0005
meas dc hold_cross1 when v(gap)=0 cross=1
meas dc hold_cross2 when v(gap)=0 cross=2
meas dc hold_cross3 when v(gap)=0 cross=3
meas dc hold_top max v(gap) from=$&hold_cross1 to=$&hold_cross2
meas dc hold_bottom min v(gap) from=$&hold_cross2 to=$&hold_cross3
let hold_lobe1 = abs(hold_top)/sqrt(2)
let hold_lobe2 = abs(hold_bottom)/sqrt(2)
print hold_lobe1 hold_lobe2
wrdata hold_gap.txt v(gap)
.endc

.end
