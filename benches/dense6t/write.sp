dense6t write margin and write butterfly

xdut bl blb wl vdd 0 vdd 0 dense6t_cell
vsupply vdd 0 {vdd}
vwl wl 0 {vdd}
vblb blb 0 {vdd}
vbl bl 0 {vdd}

* forcing sources, 1 TOhm while idle and 1 mOhm while forcing
vforceq forceq 0 0
rforceq forceq xdut.q 1e12
vforceqb forceqb 0 0
rforceqb forceqb xdut.qb 1e12

.csparam supply={vdd}
.nodeset v(xdut.q)={vdd} v(xdut.qb)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* each point starts from the one before, so the cell keeps q = 1 until it flips
dc vbl $&supply 0 -1m
wrdata write_sweep.txt v(bl) v(xdut.q) v(xdut.qb)

alter vbl dc=0
alter rforceq 1e-3
dc vforceq 0 $&supply 1m
wrdata write_forced_q.txt v(xdut.q) v(xdut.qb)

alter rforceq 1e12
alter rforceqb 1e-3
dc vforceqb 0 $&supply 1m
wrdata write_forced_qb.txt v(xdut.qb) v(xdut.q)
.endc

.end
