dense6t write butterfly

xdut bl blb wl vdd 0 vdd 0 dense6t_cell
vsupply vdd 0 {vdd}
vwl wl 0 {vdd}
vblb blb 0 {vdd}
vbl bl 0 0

* forcing sources, 1 TOhm while idle and 1 mOhm while forcing
vforceq forceq 0 0
rforceq forceq xdut.q 1e-3
vforceqb forceqb 0 0
rforceqb forceqb xdut.qb 1e12

.csparam supply={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 5% past both rails, so that the written state lies inside both curves
let low = -0.05 * supply
let high = 1.05 * supply
dc vforceq $&low $&high 1m
wrdata write_forced_q.txt v(xdut.q) v(xdut.qb) v(vdd)

alter rforceq 1e12
alter rforceqb 1e-3
dc vforceqb $&low $&high 1m
wrdata write_forced_qb.txt v(xdut.qb) v(xdut.q) v(vdd)
.endc

.end
