Tutrin level shifter bench: output duty cycle into the prescaler and the buffer
* ==============================================================================
* lvshift_duty.sp - shifter duty cycle on its real loads
* ==============================================================================

.include ../spice/tutrin_lvshift.spice
.include ../spice/tutrin_prescaler.spice
.include ../spice/tutrin_buffer.spice

.param per=2.5n edge=100p vring=1.0

Vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Ring-level phases, 200 Ohm with 100 ps edges
* ------------------------------------------------------------------------------
Vreg  vreg_s 0 {vring}
Rreg  vreg_s vreg 20
Vinp  inp_s  0 pulse(0 {vring} 0.2n {edge} {edge} {per/2-edge} {per})
Vinn  inn_s  0 pulse({vring} 0 0.2n {edge} {edge} {per/2-edge} {per})
Rinp  inp_s  inp 200
Rinn  inn_s  inn 200

* ------------------------------------------------------------------------------
* Divider shifter into the prescaler
* ------------------------------------------------------------------------------
xls0    vdd 0 vreg inp inn div_clk div_clkb tutrin_lvshift
xpre    vdd 0 div_clk mc pclk tutrin_prescaler
Vmc     mc_s 0 {vdd}
Rmc     mc_s mc 1k
Cw_div_clk  div_clk  0 4f
Cw_div_clkb div_clkb 0 6f
Cw_pclk     pclk     0 10f

* ------------------------------------------------------------------------------
* Output shifter into the buffer
* ------------------------------------------------------------------------------
xls2    vdd 0 vreg inp inn buf_inp buf_inn tutrin_lvshift
xbuf    vdd 0 buf_inp buf_inn trimp trimn clk_p clk_n tutrin_buffer
Cw_buf_inp buf_inp 0 4f
Cw_buf_inn buf_inn 0 4f
Cclk_p     clk_p   0 200f
Cclk_n     clk_n   0 200f

* trims at half supply through the divider's 20 kOhm
Vtrim  trim_s 0 {vdd/2}
Rtrimp trim_s trimp 20k
Rtrimn trim_s trimn 20k
Ctrimp trimp  0 1p
Ctrimn trimn  0 1p

* ------------------------------------------------------------------------------
* Duty cycle of every shifter output
* ------------------------------------------------------------------------------
* Each case runs 12 input periods. The high time is taken from the vdd/2
* crossings of the 10th period of each output and divided by its own period.

.csparam vhalf={vdd/2}
.options method=trap
.control
set num_threads=1
let duty_low = 100
let duty_high = 0
let failed = 0

foreach rail 1.0 1.4
  foreach freq 0.4 1.05
    let period = 1e-9/$freq
    alterparam vring = $rail
    alterparam per = $&period
    reset
    let tstop = 12*period
    let tmax = period/50
    tran 5p $&tstop 0 $&tmax

    foreach node div_clk div_clkb buf_inp buf_inn
      let rise_a = -1
      let fall_a = -1
      let rise_b = -1
      meas tran rise_a when v($node)=vhalf rise=10
      meas tran fall_a when v($node)=vhalf fall=1 td=$&rise_a
      meas tran rise_b when v($node)=vhalf rise=11
      if rise_a < 0 or fall_a < rise_a or rise_b < fall_a
        let failed = failed + 1
        echo "case $rail V $freq GHz $node: crossings missing"
      else
        let duty = 100*(fall_a - rise_a)/(rise_b - rise_a)
        echo "case $rail V $freq GHz $node: duty $&duty %"
        if duty < duty_low
          let duty_low = duty
        end
        if duty > duty_high
          let duty_high = duty
        end
      end
    end
  end
end

if failed > 0
  echo "Error: $&failed duty measurements found no edge"
end
echo "duty_min_pct = $&duty_low"
echo "duty_max_pct = $&duty_high"
rusage time
.endc
.end
