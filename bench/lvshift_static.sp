Tutrin level shifter bench: static supply current with one input high
* ==============================================================================
* lvshift_static.sp - supply current of the mirror shifter at rest
* ==============================================================================

.include ../spice/tutrin_lvshift.spice

* ------------------------------------------------------------------------------
* Supplies, ring-level inputs and loads
* ------------------------------------------------------------------------------
Vdd   vdd   0     {vdd}
Vreg  vreg  0     1.2
Vinp  inp_s 0     1.2
Vinn  inn_s 0     0
Rinp  inp_s inp   200
Rinn  inn_s inn   200
xls   vdd 0 vreg inp inn outp outn tutrin_lvshift
Coutp outp  0     18f
Coutn outn  0     6f

* ------------------------------------------------------------------------------
* Operating points at 1.0, 1.2 and 1.4 V ring levels
* ------------------------------------------------------------------------------
.control
op
let idd_ua_1p2 = -i(vdd)*1e6
let outp_v = v(outp)
let outn_v = v(outn)
echo "idd_ua_1p2 = $&idd_ua_1p2"
echo "outp_v = $&outp_v"
echo "outn_v = $&outn_v"
alter vreg dc = 1.0
alter vinp dc = 1.0
op
let idd_ua_1p0 = -i(vdd)*1e6
echo "idd_ua_1p0 = $&idd_ua_1p0"
alter vreg dc = 1.4
alter vinp dc = 1.4
op
let idd_ua_1p4 = -i(vdd)*1e6
echo "idd_ua_1p4 = $&idd_ua_1p4"
.endc
.end
