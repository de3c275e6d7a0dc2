tutrin regulator rail range with the ring as load
* ==============================================================================
* regulator.sp - rail range held within 10 mV, ring running
* ==============================================================================

.include ../spice/tutrin_bias.spice
.include ../spice/tutrin_regulator.spice
.include ../spice/tutrin_ring.spice

* ------------------------------------------------------------------------------
* Supply, enables and ring controls
* ------------------------------------------------------------------------------

Vdd     vdd      0 {vdd}
Ven     en_src   0 pwl(0 0 10n 0 10.1n {vdd})
Ren     en_src   en 1k
Vhold   hold_src 0 pwl(0 {vdd} 150n {vdd} 150.1n 0)
Rhold   hold_src hold 1k
Vband   band     0 {vdd}
Rb0     band b0 1k
Rb1     band b1 1k
Rb2     band b2 1k
Rb3     band b3 1k
Rb4     band b4 1k

* ------------------------------------------------------------------------------
* Set point staircase, 0.92 to 1.48 V in 20 mV steps of 60 ns from 400 ns
* ------------------------------------------------------------------------------

* The ring runs through the whole staircase, so every step sees its real
* switching load. Steps of 60 ns are several times the loop's settling time.
Vctrl   vctrl 0 pwl(
+ 0 0.92  400n 0.92  455n 0.92  460n 0.94  515n 0.94  520n 0.96
+ 575n 0.96  580n 0.98  635n 0.98  640n 1.00  695n 1.00  700n 1.02
+ 755n 1.02  760n 1.04  815n 1.04  820n 1.06  875n 1.06  880n 1.08
+ 935n 1.08  940n 1.10  995n 1.10  1000n 1.12  1055n 1.12  1060n 1.14
+ 1115n 1.14  1120n 1.16  1175n 1.16  1180n 1.18  1235n 1.18  1240n 1.20
+ 1295n 1.20  1300n 1.22  1355n 1.22  1360n 1.24  1415n 1.24  1420n 1.26
+ 1475n 1.26  1480n 1.28  1535n 1.28  1540n 1.30  1595n 1.30  1600n 1.32
+ 1655n 1.32  1660n 1.34  1715n 1.34  1720n 1.36  1775n 1.36  1780n 1.38
+ 1835n 1.38  1840n 1.40  1895n 1.40  1900n 1.42  1955n 1.42  1960n 1.44
+ 2015n 1.44  2020n 1.46  2075n 1.46  2080n 1.48 )

* ------------------------------------------------------------------------------
* Bias, regulator and ring at band 31, its heaviest load
* ------------------------------------------------------------------------------

Xbias vdd 0 en ib_reg ib_cp ib_win ib_dcc tutrin_bias
Xreg  vdd 0 en vctrl ib_reg vreg tutrin_regulator
Xring vreg 0 hold b0 b1 b2 b3 b4 p0 n0 p1 n1 p2 n2 p3 n3 tutrin_ring

* other bias ports into their receiving diodes
XDCP  ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDWIN ib_win ib_win 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDDCC ib_dcc ib_dcc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.options method=trap
.tran 10p 2140n 0 20p

.control
set num_threads=1
run

* supply current at the 1.20 V step
meas tran supply_a avg i(Vdd) from=1270n to=1294n
let supply = -supply_a*1e3
echo "supply_ma = $&supply"

* Each step is judged on its last 24 ns, many ring cycles, and ends 6 ns before
* the next edge.
linearize v(vreg) v(vctrl)
let error = v(vreg) - v(vctrl)
let step_ps = 10
* The held range is the first unbroken run of steps within 10 mV. A run that
* never starts leaves both figures failing.
let held_low  = 99
let held_high = 0
let started   = 0
let broken    = 0
let k = 0
dowhile k < 29
  let i1 = floor((400e3 + (k+1)*60e3 - 6e3)/step_ps)
  let i0 = i1 - floor(24e3/step_ps)
  let e_step = mean(error[$&i0,$&i1])
  let v_step = mean(v(vreg)[$&i0,$&i1])
  let c_step = mean(v(vctrl)[$&i0,$&i1])
  if abs(e_step) le 0.01
    if started eq 0
      let held_low = v_step
      let started = 1
    end
    if broken eq 0
      let held_high = v_step
    end
  else
    if started eq 1
      let broken = 1
    end
  end
  echo "step $&k vctrl $&c_step vreg $&v_step error $&e_step"
  let k = k + 1
end

echo "rail_min_v = $&held_low"
echo "rail_max_v = $&held_high"
rusage time
.endc
.end
