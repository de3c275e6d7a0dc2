Tutrin ring held and running: supply current, hold state and stage-0 halves on a fixed rail
* ==============================================================================
* ring_hold.sp - held and running ring current, halves
* ==============================================================================

.include ../spice/tutrin_ring.spice
.include ../spice/tutrin_lvshift.spice

* ------------------------------------------------------------------------------
* Fixed rail and controls
* ------------------------------------------------------------------------------
* The rail is ideal so that its source current is the ring's own. Hold is high
* from the start, low from 20 ns and high again from 140 ns.

Vdd   vdd  0 {vdd}
Vrail vreg 0 1.4
Vbits bits_s 0 {vdd}
Rb0   bits_s b0 1k
Rb1   bits_s b1 1k
Rb2   bits_s b2 1k
Rb3   bits_s b3 1k
Rb4   bits_s b4 1k
Vhold hold_s 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 140n 0 140.1n {vdd})
Rhold hold_s hold 1k

* Every run starts with stage 0 latched the wrong way (p0 high, n0 low), so
* the first hold interval must flip the latch as well as keep it.
.ic v(p0)=1.4 v(n0)=0

* ------------------------------------------------------------------------------
* Ring, shifters and loads
* ------------------------------------------------------------------------------

xring vreg 0 hold b0 b1 b2 b3 b4 p0 n0 p1 n1 p2 n2 p3 n3 tutrin_ring
xls0  vdd 0 vreg p0 n0 clk  clkb tutrin_lvshift
xls1  vdd 0 vreg p1 n1 d1p  d1n  tutrin_lvshift
xls2  vdd 0 vreg p2 n2 bufp bufn tutrin_lvshift
xls3  vdd 0 vreg p3 n3 d3p  d3n  tutrin_lvshift
Cclk  clk  0 10f ; prescaler input and wire
Cclkb clkb 0 6f  ; wire load
Cbufp bufp 0 15f ; output buffer input
Cbufn bufn 0 15f ; output buffer input
Cd1p  d1p  0 6f  ; wire load
Cd1n  d1n  0 6f  ; wire load
Cd3p  d3p  0 6f  ; wire load
Cd3n  d3n  0 6f  ; wire load

* ------------------------------------------------------------------------------
* Known answers for the measures
* ------------------------------------------------------------------------------
* dref is high for 0.9 ns of every 2 ns (45%, unequal edges), and Vchk delivers
* exactly 1 mA. Both go through the same measures as the ring, and a reading
* off by more than 0.01 points or 0.1% fails the run.

Bdiff dring 0 v=v(p0)-v(n0)
Vref  dref  0 pulse(-0.5 0.5 30n 100p 300p 700p 2n)
Vchk  chk   0 1.0
Rchk  chk   0 1k

.csparam vdd_v={vdd}
.options method=trap
.control
set num_threads=1
save v(p0) v(n0) v(dring) v(dref) i(vrail) i(vchk)

* ------------------------------------------------------------------------------
* Four runs: bands 31 and 0 at 1.4 and 1.0 V
* ------------------------------------------------------------------------------
* Eight whole periods from 35 ns are read from the ring and from dref. The
* high time is the sum of each period's fall less its rise over the same span.

setplot const
let failures = vector(2)
let failures[0] = 0
let expect_duty = 45
let expect_mhz = 500
let periods = 8
let last = periods + 1
let rails = vector(2)
let rails[0] = 1.4
let rails[1] = 1.0
let bands = vector(2)
let bands[0] = 31
let bands[1] = 0
let r = vector(2)
let b = vector(2)

let r[0] = 0
while r[0] < 2
  let b[0] = 0
  while b[0] < 2
    let rail = rails[r[0]]
    let band = bands[b[0]]
    alter @vrail[dc] = $&rail
    if band = 31
      let bits = vdd_v
    else
      let bits = 0
    end
    alter @vbits[dc] = $&bits
    let rail_tag = 100*rail
    set tag = "b{$&band}_r{$&rail_tag}"
    tran 5p 170n 0 10p

    * hold state and current at the end of each held interval
    let p0_first = -1
    let n0_first = -1
    let p0_second = -1
    let n0_second = -1
    let i_first = 1
    let i_second = 1
    meas tran p0_first  find v(p0) at=20n
    meas tran n0_first  find v(n0) at=20n
    meas tran p0_second find v(p0) at=170n
    meas tran n0_second find v(n0) at=170n
    meas tran i_first   avg i(vrail) from=12n to=20n
    meas tran i_second  avg i(vrail) from=160n to=170n
    let held_ok = 0
    if p0_first < 0.1*rail & n0_first > 0.9*rail & p0_second < 0.1*rail & n0_second > 0.9*rail
      let held_ok = 1
    end
    if i_first >= 0 | i_second >= 0
      let held_ok = 0
    end
    let i_held_first = -1000*i_first
    let i_held_second = -1000*i_second

    * whole periods of the ring and of dref, each run
    let s = 0
    while s < 2
      if s = 0
        set signal = dring
      else
        set signal = dref
      end
      let t_start = -1
      let t_end = -1
      meas tran t_start when v($signal)=0 rise=1 td=35n
      meas tran t_end   when v($signal)=0 rise=$&last td=35n
      let high_sum = 0
      let counted = 0
      if t_start > 0 & t_end > t_start
        let k = 1
        while k <= periods
          let t_rise = -1
          let t_fall = -1
          meas tran t_rise when v($signal)=0 rise=$&k td=35n
          meas tran t_fall when v($signal)=0 fall=1 td=$&t_rise
          if t_rise > 0 & t_fall > t_rise
            let high_sum = high_sum + t_fall - t_rise
            let counted = counted + 1
          end
          let k = k + 1
        end
      end
      if counted = periods
        let f_mhz = periods/(t_end - t_start)/1e6
        let duty = 100*high_sum/(t_end - t_start)
      else
        let f_mhz = -1
        let duty = -1
      end
      if s = 1
        let ref_f = f_mhz
        let ref_duty = duty
      else
        let ring_f = f_mhz
        let ring_duty = duty
        let span_start = t_start
        let span_end = t_end
      end
      let s = s + 1
    end

    if abs(ref_duty - expect_duty) > 0.01 | abs(ref_f - expect_mhz) > 0.001*expect_mhz
      echo "ERROR: known-answer pulse reads $&ref_duty % at $&ref_f MHz ($tag)"
      let failures[0] = failures[0] + 1
    end

    * running current over the same whole periods, and the check current
    let i_run = 1
    let i_chk = 1
    meas tran i_chk avg i(vchk) from=12n to=20n
    if abs(-1000*i_chk - 1) > 0.001
      echo "ERROR: known-answer current reads $&i_chk A ($tag)"
      let failures[0] = failures[0] + 1
    end
    let i_running = -1
    if ring_f > 0
      meas tran i_run avg i(vrail) from=$&span_start to=$&span_end
      let i_running = -1000*i_run
    else
      echo "ERROR: the ring made fewer than 8 periods from 35 to 140 ns ($tag)"
      let failures[0] = failures[0] + 1
    end
    if held_ok = 0
      echo "ERROR: hold did not set p0 low and n0 high ($tag)"
      let failures[0] = failures[0] + 1
    end

    echo "held_ok_$tag = $&held_ok"
    echo "held_p0_v_$tag = $&p0_first"
    echo "held_n0_v_$tag = $&n0_first"
    echo "i_held_ma_$tag = $&i_held_first"
    echo "i_held_again_ma_$tag = $&i_held_second"
    echo "i_run_ma_$tag = $&i_running"
    echo "f_mhz_$tag = $&ring_f"
    echo "p0_high_pct_$tag = $&ring_duty"
    let b[0] = b[0] + 1
  end
  let r[0] = r[0] + 1
end

let failed = failures[0]
if failed > 0
  echo "ERROR: $&failed failed checks"
end
rusage time
.endc
.end
