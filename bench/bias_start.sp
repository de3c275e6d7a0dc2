tutrin_bias start-up and port currents
* ==============================================================================
* bias_start.sp - bias start-up time and port currents
* ==============================================================================

.include ../spice/tutrin_bias.spice

* ------------------------------------------------------------------------------
* Supply and enable
* ------------------------------------------------------------------------------

Vdd    vdd    0 {vdd}
Ven    en_src 0 pwl(0 0 100n 0 100.1n {vdd})
Ren    en_src en 1k

Xbias vdd 0 en reg cp win dcc tutrin_bias

* ------------------------------------------------------------------------------
* Receiving diodes, one per port
* ------------------------------------------------------------------------------

Vreg  reg reg_d 0
Vcp   cp  cp_d  0
Vwin  win win_d 0
Vdcc  dcc dcc_d 0
XDREG reg_d reg_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDCP  cp_d  cp_d  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDWIN win_d win_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDDCC dcc_d dcc_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_reg reg 0 20f ; wire load
Cw_cp  cp  0 20f ; wire load
Cw_win win 0 20f ; wire load
Cw_dcc dcc 0 20f ; wire load

.options method=trap

* A 0.1 ns step keeps the trapezoidal rule from ringing on the receiving diodes,
* whose nodes carry almost no capacitance.
.tran 0.1n 1.5u 0 0.1n

.control
set num_threads=1
run

* currents at the end, and supply current while en is low
meas tran i_reg   avg i(Vreg) from=1.4u to=1.5u
meas tran i_cp    avg i(Vcp)  from=1.4u to=1.5u
meas tran i_win   avg i(Vwin) from=1.4u to=1.5u
meas tran i_dcc   avg i(Vdcc) from=1.4u to=1.5u
meas tran i_off   avg i(Vdd)  from=50n  to=95n
meas tran i_on    avg i(Vdd)  from=1.4u to=1.5u

* start-up: last time any port is more than 5% from its final current
meas tran t_en when v(en)=0.9 rise=1
let off_reg = time*(abs(i(Vreg)/i_reg - 1) gt 0.05)
let off_cp  = time*(abs(i(Vcp)/i_cp - 1) gt 0.05)
let off_win = time*(abs(i(Vwin)/i_win - 1) gt 0.05)
let off_dcc = time*(abs(i(Vdcc)/i_dcc - 1) gt 0.05)
let t_last  = vecmax(off_reg)
if vecmax(off_cp) > t_last
  let t_last = vecmax(off_cp)
end
if vecmax(off_win) > t_last
  let t_last = vecmax(off_win)
end
if vecmax(off_dcc) > t_last
  let t_last = vecmax(off_dcc)
end

let ib_reg_ua  = i_reg*1e6
let ib_cp_ua   = i_cp*1e6
let ib_win_ua  = i_win*1e6
let ib_dcc_ua  = i_dcc*1e6
let off_na     = -i_off*1e9
let on_ua      = -i_on*1e6
let start_us   = (t_last - t_en)*1e6
echo "ib_reg_ua = $&ib_reg_ua"
echo "ib_cp_ua = $&ib_cp_ua"
echo "ib_win_ua = $&ib_win_ua"
echo "ib_dcc_ua = $&ib_dcc_ua"
echo "supply_off_na = $&off_na"
echo "supply_on_ua = $&on_ua"
echo "start_us = $&start_us"
.endc
.end
