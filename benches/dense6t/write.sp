dense6t write margin

xdut bl blb wl vdd 0 vdd 0 dense6t_cell
vsupply vdd 0 {vdd}
vwl wl 0 {vdd}
vblb blb 0 {vdd}
vbl bl 0 {vdd}

.csparam supply={vdd}
.nodeset v(xdut.q)={vdd} v(xdut.qb)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* each point starts from the one before, so the cell keeps q = 1 until it flips
dc vbl $&supply 0 -1m
wrdata write_sweep.txt v(bl) v(xdut.q) v(xdut.qb) v(vdd)
.endc

.end
