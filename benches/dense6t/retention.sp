dense6t retention, hold butterflies at the supplies that coasize.retention bisects
xdut vdd vdd wl vdd 0 vdd 0 dense6t_cell
vsupply vdd 0 0.6
vwl wl 0 0

* the forced node follows a fraction of the cell supply, which the bisection alters
vfraction fraction 0 0
bforce force 0 v=v(fraction)*v(vdd)
rq force xdut.q 1e-3
rqb force xdut.qb 1e18

* coasize.retention sets both again, and the tenfold test lowers them tenfold
.option gmin=1e-18 abstol=1e-18

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.endc

.end
