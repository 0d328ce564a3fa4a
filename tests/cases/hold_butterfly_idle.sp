* dense6t_cell hold butterfly and N-curve at ss and -40 C with the idle forcing resistor
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../cells/dense6t/dense6t_cell.spice
.temp -40
.option gmin=1e-18 abstol=1e-18

vsupply vdd 0 0.4
vfraction fraction 0 0
bforce force 0 v=v(fraction)*v(vdd)

xa_12_ground vdd vdd 0 vdd 0 vdd 0 dense6t_cell
rforce_a_12_ground xa_12_ground.q force 1m
ridle_a_12_ground xa_12_ground.qb 0 1e12
xb_12_ground vdd vdd 0 vdd 0 vdd 0 dense6t_cell
rforce_b_12_ground xb_12_ground.qb force 1m
ridle_b_12_ground xb_12_ground.q 0 1e12
xn_12_ground vdd vdd 0 vdd 0 vdd 0 dense6t_cell
vsense_12_ground force xn_12_ground.q 0
ridle_n_12_ground xn_12_ground.qb 0 1e12

xa_12_supply vdd vdd 0 vdd 0 vdd 0 dense6t_cell
rforce_a_12_supply xa_12_supply.q force 1m
ridle_a_12_supply xa_12_supply.qb vdd 1e12
xb_12_supply vdd vdd 0 vdd 0 vdd 0 dense6t_cell
rforce_b_12_supply xb_12_supply.qb force 1m
ridle_b_12_supply xb_12_supply.q vdd 1e12
xn_12_supply vdd vdd 0 vdd 0 vdd 0 dense6t_cell
vsense_12_supply force xn_12_supply.q 0
ridle_n_12_supply xn_12_supply.qb vdd 1e12

xa_12_tracking vdd vdd 0 vdd 0 vdd 0 dense6t_cell
rforce_a_12_tracking xa_12_tracking.q force 1m
ridle_a_12_tracking xa_12_tracking.qb force 1e12
xb_12_tracking vdd vdd 0 vdd 0 vdd 0 dense6t_cell
rforce_b_12_tracking xb_12_tracking.qb force 1m
ridle_b_12_tracking xb_12_tracking.q force 1e12
xn_12_tracking vdd vdd 0 vdd 0 vdd 0 dense6t_cell
vsense_12_tracking force xn_12_tracking.q 0
ridle_n_12_tracking xn_12_tracking.qb force 1e12

xa_13_ground vdd vdd 0 vdd 0 vdd 0 dense6t_cell
rforce_a_13_ground xa_13_ground.q force 1m
ridle_a_13_ground xa_13_ground.qb 0 1e13
xb_13_ground vdd vdd 0 vdd 0 vdd 0 dense6t_cell
rforce_b_13_ground xb_13_ground.qb force 1m
ridle_b_13_ground xb_13_ground.q 0 1e13

xa_13_supply vdd vdd 0 vdd 0 vdd 0 dense6t_cell
rforce_a_13_supply xa_13_supply.q force 1m
ridle_a_13_supply xa_13_supply.qb vdd 1e13
xb_13_supply vdd vdd 0 vdd 0 vdd 0 dense6t_cell
rforce_b_13_supply xb_13_supply.qb force 1m
ridle_b_13_supply xb_13_supply.q vdd 1e13

xa_13_tracking vdd vdd 0 vdd 0 vdd 0 dense6t_cell
rforce_a_13_tracking xa_13_tracking.q force 1m
ridle_a_13_tracking xa_13_tracking.qb force 1e13
xb_13_tracking vdd vdd 0 vdd 0 vdd 0 dense6t_cell
rforce_b_13_tracking xb_13_tracking.qb force 1m
ridle_b_13_tracking xb_13_tracking.q force 1e13

xa_18_ground vdd vdd 0 vdd 0 vdd 0 dense6t_cell
rforce_a_18_ground xa_18_ground.q force 1m
ridle_a_18_ground xa_18_ground.qb 0 1e18
xb_18_ground vdd vdd 0 vdd 0 vdd 0 dense6t_cell
rforce_b_18_ground xb_18_ground.qb force 1m
ridle_b_18_ground xb_18_ground.q 0 1e18
xn_18_ground vdd vdd 0 vdd 0 vdd 0 dense6t_cell
vsense_18_ground force xn_18_ground.q 0
ridle_n_18_ground xn_18_ground.qb 0 1e18

xa_18_supply vdd vdd 0 vdd 0 vdd 0 dense6t_cell
rforce_a_18_supply xa_18_supply.q force 1m
ridle_a_18_supply xa_18_supply.qb vdd 1e18
xb_18_supply vdd vdd 0 vdd 0 vdd 0 dense6t_cell
rforce_b_18_supply xb_18_supply.qb force 1m
ridle_b_18_supply xb_18_supply.q vdd 1e18
xn_18_supply vdd vdd 0 vdd 0 vdd 0 dense6t_cell
vsense_18_supply force xn_18_supply.q 0
ridle_n_18_supply xn_18_supply.qb vdd 1e18

xa_18_tracking vdd vdd 0 vdd 0 vdd 0 dense6t_cell
rforce_a_18_tracking xa_18_tracking.q force 1m
ridle_a_18_tracking xa_18_tracking.qb force 1e18
xb_18_tracking vdd vdd 0 vdd 0 vdd 0 dense6t_cell
rforce_b_18_tracking xb_18_tracking.qb force 1m
ridle_b_18_tracking xb_18_tracking.q force 1e18
xn_18_tracking vdd vdd 0 vdd 0 vdd 0 dense6t_cell
vsense_18_tracking force xn_18_tracking.q 0
ridle_n_18_tracking xn_18_tracking.qb force 1e18

xa_19_ground vdd vdd 0 vdd 0 vdd 0 dense6t_cell
rforce_a_19_ground xa_19_ground.q force 1m
ridle_a_19_ground xa_19_ground.qb 0 1e19
xb_19_ground vdd vdd 0 vdd 0 vdd 0 dense6t_cell
rforce_b_19_ground xb_19_ground.qb force 1m
ridle_b_19_ground xb_19_ground.q 0 1e19

xa_19_supply vdd vdd 0 vdd 0 vdd 0 dense6t_cell
rforce_a_19_supply xa_19_supply.q force 1m
ridle_a_19_supply xa_19_supply.qb vdd 1e19
xb_19_supply vdd vdd 0 vdd 0 vdd 0 dense6t_cell
rforce_b_19_supply xb_19_supply.qb force 1m
ridle_b_19_supply xb_19_supply.q vdd 1e19

xa_19_tracking vdd vdd 0 vdd 0 vdd 0 dense6t_cell
rforce_a_19_tracking xa_19_tracking.q force 1m
ridle_a_19_tracking xa_19_tracking.qb force 1e19
xb_19_tracking vdd vdd 0 vdd 0 vdd 0 dense6t_cell
rforce_b_19_tracking xb_19_tracking.qb force 1m
ridle_b_19_tracking xb_19_tracking.q force 1e19

xa_open vdd vdd 0 vdd 0 vdd 0 dense6t_cell
rforce_a_open xa_open.q force 1m
xb_open vdd vdd 0 vdd 0 vdd 0 dense6t_cell
rforce_b_open xb_open.qb force 1m
xn_open vdd vdd 0 vdd 0 vdd 0 dense6t_cell
vsense_open force xn_open.q 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

dc vfraction -0.05 1.05 0.01 vsupply 0.15 0.45 0.01
wrdata hold_gmin18.txt v(vdd) v(force) v(xa_12_ground.qb) v(xb_12_ground.q) i(vsense_12_ground) v(xa_12_supply.qb) v(xb_12_supply.q) i(vsense_12_supply) v(xa_12_tracking.qb) v(xb_12_tracking.q) i(vsense_12_tracking) v(xa_13_ground.qb) v(xb_13_ground.q) v(xa_13_supply.qb) v(xb_13_supply.q) v(xa_13_tracking.qb) v(xb_13_tracking.q) v(xa_18_ground.qb) v(xb_18_ground.q) i(vsense_18_ground) v(xa_18_supply.qb) v(xb_18_supply.q) i(vsense_18_supply) v(xa_18_tracking.qb) v(xb_18_tracking.q) i(vsense_18_tracking) v(xa_19_ground.qb) v(xb_19_ground.q) v(xa_19_supply.qb) v(xb_19_supply.q) v(xa_19_tracking.qb) v(xb_19_tracking.q) v(xa_open.qb) v(xb_open.q) i(vsense_open)

* the tenfold check of the plan, over the supplies where any lobe closes
option gmin=1e-19 abstol=1e-19
dc vfraction -0.05 1.05 0.01 vsupply 0.15 0.31 0.01
wrdata hold_gmin19.txt v(vdd) v(force) v(xa_12_ground.qb) v(xb_12_ground.q) i(vsense_12_ground) v(xa_12_supply.qb) v(xb_12_supply.q) i(vsense_12_supply) v(xa_12_tracking.qb) v(xb_12_tracking.q) i(vsense_12_tracking) v(xa_13_ground.qb) v(xb_13_ground.q) v(xa_13_supply.qb) v(xb_13_supply.q) v(xa_13_tracking.qb) v(xb_13_tracking.q) v(xa_18_ground.qb) v(xb_18_ground.q) i(vsense_18_ground) v(xa_18_supply.qb) v(xb_18_supply.q) i(vsense_18_supply) v(xa_18_tracking.qb) v(xb_18_tracking.q) i(vsense_18_tracking) v(xa_19_ground.qb) v(xb_19_ground.q) v(xa_19_supply.qb) v(xb_19_supply.q) v(xa_19_tracking.qb) v(xb_19_tracking.q) v(xa_open.qb) v(xb_open.q) i(vsense_open)
.endc
.end
