tutrin regulator rail range with the ring as load
* ==============================================================================
* regulator.sp - rail range held within 10 mV, ring running
* ==============================================================================

.include ../spice/tutrin_bias.spice
.include ../spice/tutrin_regulator.spice
.include ../spice/tutrin_ring.spice
.include ../spice/tutrin_lpf.spice

* ------------------------------------------------------------------------------
* Supply, enables and ring controls
* ------------------------------------------------------------------------------

Vdd     vdd      0 {vdd}
Ven     en_src   0 {vdd}
Ren     en_src   en 1k
Vhold   hold_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
Rhold   hold_src hold 1k
Vband   band     0 {vdd}
Rb0     band b0 1k
Rb1     band b1 1k
Rb2     band b2 1k
Rb3     band b3 1k
Rb4     band b4 1k

* ------------------------------------------------------------------------------
* Set point through the loop filter's preset
* ------------------------------------------------------------------------------

* The set point drives the filter's vmid port through 1 kOhm, the output
* resistance of the window's vmid buffer, so vctrl sees the filter and its
* switches as in the loop. The filter's 70 pF node takes about 170 ns to follow
* a step, so every set point is a run of its own that starts from the
* operating point, with the ring held until 10 ns.
* The folded stage has a second DC solution with the rail near vdd, where the
* operating point can end up near the top of the range. The rail is held at
* the set point while it is found, and released at t = 0.
.ic v(vreg)={vpoint}
.param vpoint=1.2
Vset    vset_s   0 {vpoint}
Rset    vset_s   vmid 1k
Vpre    pre_s    0 {vdd}
Rpre    pre_s    preset 1k
Vpreb   preb_s   0 0
Rpreb   preb_s   presetb 1k
Xlpf    0 vctrl preset presetb vmid tutrin_lpf
Cw_vctrl vctrl 0 10f ; wire load
Cw_vmid  vmid  0 10f ; wire load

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

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Set points from the middle out to the regulator's limits
* ------------------------------------------------------------------------------

* Each point is judged on 182 to 206 ns and on 206 to 230 ns, many ring cycles.
* It is held when both errors are within 10 mV, and settled when they agree
* within 1 mV. The range is the unbroken run of held points through 1.2 V.
setplot const
let points = vector(5)
let points[0] = 1.2
let points[1] = 1.0
let points[2] = 0.92
let points[3] = 1.4
let points[4] = 1.48
let held = vector(5)
let rails = vector(5)
let unsettled = vector(2)
let unsettled[0] = 0
let supply = vector(2)
let k = vector(2)
let k[0] = 0

while k[0] < 5
  let vpoint = points[k[0]]
  alterparam vpoint = $&vpoint
  reset
  tran 40p 230n 0 40p
  let error = v(vreg) - v(vctrl)
  let error_a = 1
  let error_b = 1
  let rail_b = 0
  let supply_b = 0
  meas tran error_a avg error from=182n to=206n
  meas tran error_b avg error from=206n to=230n
  meas tran rail_b avg v(vreg) from=206n to=230n
  meas tran supply_b avg i(Vdd) from=206n to=230n
  let i = k[0]
  let vp = points[i]
  let rails[i] = rail_b
  let held[i] = 0
  if abs(error_a) le 0.01 and abs(error_b) le 0.01
    let held[i] = 1
  end
  if abs(error_b - error_a) > 0.001
    let unsettled[0] = 1
    let held[i] = 0
    echo "point $&vp V not settled"
  end
  if k[0] = 0
    let supply[0] = -supply_b*1e3
  end
  let ea = 1e3*error_a
  let eb = 1e3*error_b
  echo "point $&vp V: rail $&rail_b V, error $&ea then $&eb mV"
  let k[0] = k[0] + 1
end

* unbroken runs down and up from 1.2 V; a miss at 1.2 V leaves both failing
let held_low = 99
let held_high = 0
if held[0] = 1
  let held_low = rails[0]
  let held_high = rails[0]
  let j = 1
  while j < 3
    if held[j] = 0
      break
    end
    let held_low = rails[j]
    let j = j + 1
  end
  let j = 3
  while j < 5
    if held[j] = 0
      break
    end
    let held_high = rails[j]
    let j = j + 1
  end
end

let supply_ma = supply[0]
echo "supply_ma = $&supply_ma"
echo "rail_min_v = $&held_low"
echo "rail_max_v = $&held_high"
rusage time
.endc
.end
