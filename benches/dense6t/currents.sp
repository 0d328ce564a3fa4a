dense6t read current, pull-up current and standby leakage

xdut bl blb wl vdd 0 vdd 0 dense6t_cell
vsupply vdd 0 {vdd}
vwl wl 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}

* forcing sources, 1 TOhm while idle and 1 mOhm while forcing
vforceq forceq 0 0
rforceq forceq xdut.q 1e12
vforceqb forceqb 0 {vdd}
rforceqb forceqb xdut.qb 1e12

* gmin and abstol far under their defaults for the tests that run this bench at 27 C, where
* the channel leakage is below the default gmin current of 1 pS at every junction. The
* leakage row itself runs at 125 C.
.option gmin=1e-18 abstol=1e-18
.csparam supply={vdd}
.nodeset v(xdut.q)=0 v(xdut.qb)={vdd}

.control
set num_threads=1

* hold, with the idle sources at the stored levels so that they carry no current
op
let leakage = -(i(vsupply) + i(vbl) + i(vblb)) * 1e12
print leakage

alter vwl dc=$&supply
alter rforceqb 1e-3
op
let read_current = -i(vbl) * 1e6
print read_current

alter vwl dc=0
alter vforceqb dc=0
alter rforceq 1e-3
op
let pullup_current = i(vforceq) * 1e6
print pullup_current
.endc

.end
