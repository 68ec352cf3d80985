bitcell read static noise margin
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/netlist/bitcell.spice
.param vdd=1.2

* READ CONDITION
vdd vdd 0 {vdd}
xcell vdd vdd vdd vdd 0 bitcell

* HALF-CELL FORCING
* Each storage node has its own forcing source behind a resistor that is switched between
* 1e-3 ohm and 1e12 ohm, so one cell gives both curves.
vforce_q force_q 0 0
rforce_q force_q xcell.q 1e-3
vforce_qb force_qb 0 0
rforce_qb force_qb xcell.qb 1e12

.control
op
let supply = v(vdd)
let step = supply / 600
set sweep_end = "$&supply"
set sweep_step = "$&step"

dc vforce_q 0 $sweep_end $sweep_step
let qb_of_q = v(xcell.qb)

alter rforce_q 1e12
alter rforce_qb 1e-3
dc vforce_qb 0 $sweep_end $sweep_step
let q_of_qb = v(xcell.q)

wrdata butterfly.txt dc1.qb_of_q q_of_qb
.endc
.end
