* loop_behavioural.sp - behavioural reference loop
* ==============================================================================
* loop_behavioural.sp - behavioural reference loop at the planning point
* ==============================================================================
* Quick reference for the transistor loop: ideal PFD, charge pump and
* oscillator around the real loop-filter values. Not IP; plain elements only
* where the transistor loop has its own blocks.

.param n_div   = 20
.param f_ref   = 25e6
.param kvco    = 0.5e9
.param v_lock  = 1.2
.param icp     = 11e-6
.param t_delay = 1e-9

* ------------------------------------------------------------------------------
* Reference, delayed by 1 ns
* ------------------------------------------------------------------------------

Vref ref_src 0 pulse(0 1.8 {t_delay + 1/f_ref} 100p 100p {0.5/f_ref - 100p} {1/f_ref})
Rref ref_src ref 200
Cref ref 0 5f

* ------------------------------------------------------------------------------
* Oscillator and divider as a phase integrator (cycles of the output)
* ------------------------------------------------------------------------------

Bfreq 0 phase i = {n_div*f_ref} + {kvco}*(v(vctrl) - {v_lock})
Cphase phase 0 1 ic=0
Rleak phase 0 1e15
Bdiv div_raw 0 v = v(phase)/{n_div} - floor(v(phase)/{n_div}) < 0.5 ? 1.8 : 0
Rdiv div_raw div 200
Cdiv div 0 5f

* ------------------------------------------------------------------------------
* Tri-state PFD with a 300 ps reset delay
* ------------------------------------------------------------------------------

.model to_digital adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
.model flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model gate_and d_and(rise_delay=300p fall_delay=10p)
.model one d_pullup
Aref [ref div] [dref ddiv] to_digital
Ahigh high one
Aup high dref nul1 rst up_d upb_d flop
Adn high ddiv nul2 rst dn_d dnb_d flop
Arst [up_d dn_d] rst gate_and
Anull1 nul1 zero_d
Anull2 nul2 zero_d
.model zero_d d_pulldown
Aout [up_d dn_d] [up dn] to_analog

* ------------------------------------------------------------------------------
* Charge pump and loop filter (planning values)
* ------------------------------------------------------------------------------

* pump enabled after the first reference edge has reset the PFD
Ven en 0 pwl(0 0 {1/f_ref + t_delay + 2n} 0 {1/f_ref + t_delay + 2.1n} 1)
Bcp 0 vctrl i = {icp}*v(en)*(v(up) - v(dn))
R1 vctrl node 18k
C1 node 0 70p
C2 vctrl 0 2.8p
.ic v(vctrl)={v_lock} v(node)={v_lock} v(phase)=0

.options method=trap
.tran 40p 6u 0 40p uic
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let vdiv = v(div)
let vref = v(ref)
wrdata loop_behavioural.txt v(ref) v(div) v(vctrl)
meas tran vctrl_end find v(vctrl) at=6u
echo "vctrl_end_v = $&vctrl_end"
.endc
.end
