bitcell margins with mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/netlist/bitcell.spice
.param vdd=1.2

* CELL WITH WORDLINE ON AND BITLINES PRECHARGED
vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
xcell bl blb wl vdd 0 bitcell
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0

* HALF-CELL FORCING
* Both forcing resistors start open at 1e12 ohm. The butterfly closes one at a time with
* 1e-3 ohm, so both curves belong to the same mismatch sample.
vforce_q force_q 0 0
rforce_q force_q xcell.q 1e12
vforce_qb force_qb 0 0
rforce_qb force_qb xcell.qb 1e12

.control
* READ CURRENT, CELL HOLDING 1
op
let cell_current_ua = -i(vblb) * 1e6
print cell_current_ua

let supply = v(vdd)
let step = supply / 600
let down_step = -step
set sweep_end = "$&supply"
set sweep_step = "$&step"
set sweep_down = "$&down_step"

* WRITE 0
* BL falls on to -0.2 V, so a cell that needs a negative bitline still gets a figure.
dc vbl $sweep_end -0.2 $sweep_down
wrdata write.txt v(xcell.q) v(xcell.qb)

* BUTTERFLY
alter rforce_q 1e-3
dc vforce_q 0 $sweep_end $sweep_step
let qb_of_q = v(xcell.qb)

alter rforce_q 1e12
alter rforce_qb 1e-3
dc vforce_qb 0 $sweep_end $sweep_step
let q_of_qb = v(xcell.q)

wrdata butterfly.txt dc2.qb_of_q q_of_qb
.endc
.end
