dense6t butterfly, read and hold static noise margin
xdut bl blb wl vdd 0 vdd 0 dense6t_cell
vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}

* both forcing sources follow one sweep of a fraction of vdd, run 5% past both
* rails so that the stable points and all three crossings lie inside both curves
vfraction fraction 0 0
eq forceq 0 fraction 0 {vdd}
eqb forceqb 0 fraction 0 {vdd}
* alter swaps the 1 mOhm and 1 TOhm resistors between sweeps, so both halves
* of a butterfly come from one instance and one mismatch draw
rq forceq xdut.q 1e-3
rqb forceqb xdut.qb 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* read bias, q forced
dc vfraction -0.05 1.05 0.001
let q = v(xdut.q)
let qb = v(xdut.qb)
wrdata read_q.txt q qb

* read bias, qb forced
alter rq 1e12
alter rqb 1e-3
dc vfraction -0.05 1.05 0.001
let q = v(xdut.q)
let qb = v(xdut.qb)
wrdata read_qb.txt q qb

* hold bias, qb forced
alter vwl dc=0
dc vfraction -0.05 1.05 0.001
let q = v(xdut.q)
let qb = v(xdut.qb)
wrdata hold_qb.txt q qb

* hold bias, q forced
alter rq 1e-3
alter rqb 1e12
dc vfraction -0.05 1.05 0.001
let q = v(xdut.q)
let qb = v(xdut.qb)
wrdata hold_q.txt q qb
.endc

.end
