dense6t hold N-curve, q forced from 0 V to the supply with qb free, at the supplies that the test bisects
xdut vdd vdd wl vdd 0 vdd 0 dense6t_cell
vsupply vdd 0 0.6
vwl wl 0 0

* the current into q flows through vsense, and qb's idle resistor follows the forced node as in the bench
vfraction fraction 0 0
bforce force 0 v=v(fraction)*v(vdd)
vsense force xdut.q 0
rqb force xdut.qb 1e18

.option gmin=1e-18 abstol=1e-18

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.endc

.end
