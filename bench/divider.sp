Tutrin divider bench: division ratio over N = 16 to 20 at 0.4 and 1.0 GHz in
* ==============================================================================
* divider.sp - shifter, prescaler and counter from a ring-level clock
* ==============================================================================

.include ../spice/tutrin_lvshift.spice
.include ../spice/tutrin_prescaler.spice
.include ../spice/tutrin_counter.spice

.param per=2.5n edge=100p vring=1.2 sv0=0 sv1=0 sv2=0

Vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Ring-level clock and shifter
* ------------------------------------------------------------------------------

Vreg  vreg_s 0 {vring}
Rreg  vreg_s vreg 20
Vinp  inp_s  0 pulse(0 {vring} 0.2n {edge} {edge} {per/2-edge} {per})
Vinn  inn_s  0 pulse({vring} 0 0.2n {edge} {edge} {per/2-edge} {per})
Rinp  inp_s  inp 200
Rinn  inn_s  inn 200

xls  vdd 0 vreg inp inn clk clkb tutrin_lvshift
Cw_clk  clk  0 4f
Cw_clkb clkb 0 6f

* ------------------------------------------------------------------------------
* Divider and its loads
* ------------------------------------------------------------------------------

Vs0  s0_s 0 {sv0*vdd}
Vs1  s1_s 0 {sv1*vdd}
Vs2  s2_s 0 {sv2*vdd}
Rs0  s0_s s0 1k
Rs1  s1_s s1 1k
Rs2  s2_s s2 1k

xpre vdd 0 clk mc pclk tutrin_prescaler
xcnt vdd 0 pclk s0 s1 s2 mc div tutrin_counter

* logic and phase detector inputs
Cw_pclk pclk 0 5f
Cpclk   pclk 0 5f
Cw_mc   mc   0 3f
Cw_div  div  0 8f
Cdiv    div  0 5f

* ------------------------------------------------------------------------------
* Ratio check
* ------------------------------------------------------------------------------
* Each case starts from the operating point and runs about 5.6 div periods.
* The three periods between div rises 2 and 5 must each be N input cycles.

.csparam vhalf={vdd/2}
.options method=trap
.control
set num_threads=1
let errors = 0

foreach freq 0.4 1.0
  let period = 1e-9/$freq
  foreach n 16 17 18 19 20
    let swallow = $n - 16
    let bit2 = floor(swallow/4)
    let bit1 = floor((swallow - 4*bit2)/2)
    let bit0 = swallow - 4*bit2 - 2*bit1
    alterparam per = $&period
    alterparam sv0 = $&bit0
    alterparam sv1 = $&bit1
    alterparam sv2 = $&bit2
    reset
    let tstop = 5.6*$n*period
    let tmax = period/20
    tran 20p $&tstop 0 $&tmax

    let wrong = 0
    let last = -1
    foreach k 2 3 4 5
      let rise = -1
      meas tran rise when v(div)=vhalf rise=$k
      if last > 0
        let ratio = (rise - last)/period
        if abs(ratio - $n) > 0.5
          let wrong = 1
        end
      end
      let last = rise
    end
    if last < 0
      let wrong = 1
    end
    echo "case $freq GHz N $n: last period $&ratio cycles, wrong $&wrong"
    let errors = errors + wrong
  end
end

echo "ratio_errors = $&errors"
rusage time
.endc
.end
