Tutrin window comparator bench
* ==============================================================================
* window.sp - window comparator taps, thresholds and vmid buffer
* ==============================================================================

.include ../spice/tutrin_bias.spice
.include ../spice/tutrin_window.spice

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------
Vdd vdd 0 {vdd}
Ven enp 0 {vdd}
Ren enp en 1k
Xbias vdd 0 en ib_reg ib_cp ibias ib_dcc tutrin_bias
XDREG ib_reg ib_reg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDCP  ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDDCC ib_dcc ib_dcc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Slow ramps through each threshold, 4.5 mV/us, up then down
Vreg vreg 0 pwl(
+ 0      {0.667*vdd}
+ 2u     {0.788*vdd}
+ 10u    {0.808*vdd}
+ 18u    {0.788*vdd}
+ 20u    {0.612*vdd}
+ 28u    {0.592*vdd}
+ 36u    {0.612*vdd}
+ 38u    {0.667*vdd})

* Load steps on vmid for the output resistance
Iload vmid 0 pwl(0 0 40u 0 40.1u 20u 44u 20u 44.1u -20u 48u -20u 48.1u 0)

XW vdd 0 en ibias vreg win_hi win_lo vmid tutrin_window
Chi win_hi 0 5f
Clo win_lo 0 5f

.options method=trap
.control
set num_threads=1
tran 10n 50u 0 20n
let vh = 0.5*vdd
meas tran hi_rise_v  find v(vreg) when v(win_hi)=vh rise=1
meas tran hi_fall_v  find v(vreg) when v(win_hi)=vh fall=1
meas tran lo_rise_v  find v(vreg) when v(win_lo)=vh rise=1
meas tran lo_fall_v  find v(vreg) when v(win_lo)=vh fall=1
meas tran tap_hi     avg v(xw.t080) from=38u to=40u
meas tran tap_mid    avg v(xw.t067) from=38u to=40u
meas tran tap_lo     avg v(xw.t060) from=38u to=40u
meas tran vmid_rest  avg v(vmid) from=38u to=40u
meas tran vmid_sink  avg v(vmid) from=43u to=44u
meas tran vmid_src   avg v(vmid) from=47u to=48u
meas tran idd_avg    avg i(vdd) from=38u to=40u
let vsup = vdd
let hi_trip_mv = hi_rise_v*1000
let hyst_hi = (hi_rise_v - hi_fall_v)*1000
let hyst_lo = (lo_fall_v - lo_rise_v)*1000
let offset = (vmid_rest - tap_mid)*1000
let rout = (vmid_src - vmid_sink)/40u
let ladder = (vdd - tap_hi)/1
echo "tap_hi_v = $&tap_hi"
echo "tap_mid_v = $&tap_mid"
echo "tap_lo_v = $&tap_lo"
let fhi = tap_hi/vdd
let fmid = tap_mid/vdd
let flo = tap_lo/vdd
echo "tap_hi_frac = $&fhi"
echo "tap_mid_frac = $&fmid"
echo "tap_lo_frac = $&flo"
echo "win_hi_rise_v = $&hi_rise_v"
echo "win_hi_fall_v = $&hi_fall_v"
echo "win_lo_rise_v = $&lo_rise_v"
echo "win_lo_fall_v = $&lo_fall_v"
echo "hyst_hi_mv = $&hyst_hi"
echo "hyst_lo_mv = $&hyst_lo"
echo "vmid_v = $&vmid_rest"
echo "vmid_offset_mv = $&offset"
echo "vmid_rout_ohm = $&rout"
let iua = -idd_avg*1e6
echo "idd_ua = $&iua"
.endc
.end
