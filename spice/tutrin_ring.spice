* ==============================================================================
* tutrin_ring.spice - four-stage pseudo-differential ring with band bank
* ==============================================================================

* ------------------------------------------------------------------------------
* One delay stage: two inverters and a cross-coupling latch
* ------------------------------------------------------------------------------
* The forward inverters take their sources from vfp and vfn, which stage 0
* draws through the hold header and footer and the other stages tie to the
* rails. Bodies and the latch stay on vreg and vss.
*
* The p-channel devices stay at minimum length because pfet_01v8 at L = 0.3 um
* is nearly off at a 1.0 V rail (|Vt| near 0.9 V cold). The n-channel devices
* are low-Vt at 0.25 um for flicker noise and a smaller gain per volt.

.subckt tutrin_ring_stage vreg vss vfp vfn inp inn outp outn

* Drawn fingers
* nf gives ngspice the finger count, and ad, as, pd and ps give the drawn
* diffusions for the whole device: 0.29 um strips, the drain strips inside and
* shared, so pd and ps include each strip's gate edges as the kit's models expect.

* forward inverters, sources on vfp and vfn
XMPP outp inp vfp  vreg sky130_fd_pr__pfet_01v8     w=120 l=0.15 nf=20 ad=17.4  as=19.14 pd=125.8 ps=138.4 ; 20 x 6 um, ten times the pull-down, weak at a low rail
XMNP outp inp vfn  vss  sky130_fd_pr__nfet_01v8_lvt w=12  l=0.25 nf=2  ad=1.74  as=3.48  pd=12.58 ps=25.16 ; 2 x 6 um, sets the delay, 1.67x min L
XMPN outn inn vfp  vreg sky130_fd_pr__pfet_01v8     w=120 l=0.15 nf=20 ad=17.4  as=19.14 pd=125.8 ps=138.4 ; as XMPP
XMNN outn inn vfn  vss  sky130_fd_pr__nfet_01v8_lvt w=12  l=0.25 nf=2  ad=1.74  as=3.48  pd=12.58 ps=25.16 ; as XMNP

* cross-coupling latch
* At 0.5 of the forward pair the ring can rest at its symmetric operating
* point at ss and -40 C, so the latch is 0.6 and the ring also starts without hold.
XMLPP outp outn vreg vreg sky130_fd_pr__pfet_01v8     w=72  l=0.15 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06 ; 12 x 6 um, 0.6 of the forward pair
XMLNP outp outn vss  vss  sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.25 nf=2  ad=1.044 as=2.088 pd=7.78  ps=15.56 ; 2 x 3.6 um, 0.6 of the forward pair
XMLPN outn outp vreg vreg sky130_fd_pr__pfet_01v8     w=72  l=0.15 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06 ; as XMLPP
XMLNN outn outp vss  vss  sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.25 nf=2  ad=1.044 as=2.088 pd=7.78  ps=15.56 ; as XMLNP

.ends tutrin_ring_stage

* ------------------------------------------------------------------------------
* Bank taps
* ------------------------------------------------------------------------------
* Every tap switches its capacitor to vss, so an ON switch always has its
* source at vss and the full rail on its gate. A switch between the p and n
* sides would leave its middle floating, and its weight then fell by half at
* 125 C. The switch's drain strips are the inner ones, shared between fingers.
*
* An OFF tap's bottom plate is pulled toward vreg through XMB. Left to the
* off switch alone, x found its level through junction and subthreshold
* currents over microseconds, and the ring crept by hundreds of ppm after every
* start and band change. Near vreg the switch's junction stays reverse-biased
* through the swing. XMB's resistance times its capacitor is about 15 ns at
* ss, 125 C, and over 40 times the capacitor's reactance at 500 MHz. XMB is
* kept at the minimum width and shortened for the larger bits, because wider
* gates on x cost band 31 about 0.5%. At half these lengths the first ring
* period after a band change read 0.42% slow at ss, 125 C, and at twice these
* lengths 0.74% fast.

* One finger, or an even count with floor(fingers/2) + 1 source strips.
.subckt tutrin_ring_tap p sel vreg vss side=3.95 wsw=3 fingers=1 lbias=4
XC p x sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XMS x sel vss vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 nf={fingers}
+ ad={(fingers-floor(fingers/2))*0.29*wsw/fingers} as={(floor(fingers/2)+1)*0.29*wsw/fingers}
+ pd={(fingers-floor(fingers/2))*2*(wsw/fingers+0.29)} ps={(floor(fingers/2)+1)*2*(wsw/fingers+0.29)}
* bottom-plate pull-up, on while the switch is off
XMB x sel vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l={lbias} ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends tutrin_ring_tap

* ------------------------------------------------------------------------------
* Select inverter on the rail
* ------------------------------------------------------------------------------
* A 1.8 V input turns the p-channel device fully off, since its source is at vreg.

.subckt tutrin_ring_inv vreg vss a y
XMP y a vreg vreg sky130_fd_pr__pfet_01v8 w=8    l=0.15 nf=2 ad=1.16  as=2.32  pd=8.58 ps=17.16 ; 2 x 4 um, drives the 8 x 24 um of bit-4 switch gates
XMN y a vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42  ; a 1.8 V gate, so small is fast enough
.ends tutrin_ring_inv

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------

.subckt tutrin_ring vreg vss hold b0 b1 b2 b3 b4 p0 n0 p1 n1 p2 n2 p3 n3

* stages, crossed at the input of stage 0
XS0 vreg vss vfp0 vfn0 n3 p3 p0 n0 tutrin_ring_stage
XS1 vreg vss vreg vss  p0 n0 p1 n1 tutrin_ring_stage
XS2 vreg vss vreg vss  p1 n1 p2 n2 tutrin_ring_stage
XS3 vreg vss vreg vss  p2 n2 p3 n3 tutrin_ring_stage

* hold
* Hold opens stage 0's forward inverters at their sources, so nothing drives
* against the hold pair. The stage-0 latch agrees with the held state once it
* has flipped. Header and footer serve both halves of stage 0, so p0 and n0 see
* the same series devices, and neither touches a ring node.
XMHH vfp0 hold  vreg vreg sky130_fd_pr__pfet_01v8     w=480 l=0.15 nf=80 ad=69.6  as=71.34 pd=503.2 ps=515.8 ; 80 x 6 um header, off while held, four pull-ups wide so band 31 loses about 1%
XMHF vfn0 holdb vss  vss  sky130_fd_pr__nfet_01v8_lvt w=96  l=0.15 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2 ; 16 x 6 um footer, off while held, eight pull-downs wide and low-Vt as its gate reaches vreg only
XIH  vreg vss hold holdb tutrin_ring_inv                                                                       ; footer gate, the select inverter's cell

* The pair only flips the latch and keeps it against leakage. Both are the same
* device with the ring node on a one-finger strip, so p0 and n0 carry equal
* loads. XMHN follows hold from vreg and the latch finishes the swing of n0.
XMHP p0   hold vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one 4 um finger, flips the latch from p0 high at every corner
XMHN vreg hold n0  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as XMHP, n0 on its source

* bleed, closed while held
* The opened ring draws only leakage, so the bleed keeps the regulator at no
* less than the 0.5 mA load it was run down to.
XRBL vreg bleed vss sky130_fd_pr__res_high_po_1p41 l=4.6                                            ; 0.58 mA at ss, 125 C, 1.0 V
XMBL bleed hold vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 2 x 4 um switch, open while running

* band select, a capacitor is in while its bit is low
XI0 vreg vss b0 s0 tutrin_ring_inv
XI1 vreg vss b1 s1 tutrin_ring_inv
XI2 vreg vss b2 s2 tutrin_ring_inv
XI3 vreg vss b3 s3 tutrin_ring_inv
XI4 vreg vss b4 s4 tutrin_ring_inv

* bank, 34 fF a tap from bit 1 up, each bit twice the one below
* Bit 0 loads stages 0 and 2 only with bit-1 taps, to stay within the device
* budget. The phases of stages 1 and 3 then move by about an eighth of a band step.
XB0P0 p0 s0 vreg vss tutrin_ring_tap side=3.95  wsw=3  fingers=1 lbias=4    ; 34 fF (29 to 39 fF over the corners), 17 fF a phase on average
XB0N0 n0 s0 vreg vss tutrin_ring_tap side=3.95  wsw=3  fingers=1 lbias=4
XB0P2 p2 s0 vreg vss tutrin_ring_tap side=3.95  wsw=3  fingers=1 lbias=4
XB0N2 n2 s0 vreg vss tutrin_ring_tap side=3.95  wsw=3  fingers=1 lbias=4

XB1P0 p0 s1 vreg vss tutrin_ring_tap side=3.95  wsw=3  fingers=1 lbias=4    ; 34 fF, switch and pull-up scaled with the capacitor
XB1N0 n0 s1 vreg vss tutrin_ring_tap side=3.95  wsw=3  fingers=1 lbias=4
XB1P1 p1 s1 vreg vss tutrin_ring_tap side=3.95  wsw=3  fingers=1 lbias=4
XB1N1 n1 s1 vreg vss tutrin_ring_tap side=3.95  wsw=3  fingers=1 lbias=4
XB1P2 p2 s1 vreg vss tutrin_ring_tap side=3.95  wsw=3  fingers=1 lbias=4
XB1N2 n2 s1 vreg vss tutrin_ring_tap side=3.95  wsw=3  fingers=1 lbias=4
XB1P3 p3 s1 vreg vss tutrin_ring_tap side=3.95  wsw=3  fingers=1 lbias=4
XB1N3 n3 s1 vreg vss tutrin_ring_tap side=3.95  wsw=3  fingers=1 lbias=4

XB2P0 p0 s2 vreg vss tutrin_ring_tap side=5.66  wsw=6  fingers=1 lbias=2    ; 67.5 fF, twice bit 1 within 0.4%
XB2N0 n0 s2 vreg vss tutrin_ring_tap side=5.66  wsw=6  fingers=1 lbias=2
XB2P1 p1 s2 vreg vss tutrin_ring_tap side=5.66  wsw=6  fingers=1 lbias=2
XB2N1 n1 s2 vreg vss tutrin_ring_tap side=5.66  wsw=6  fingers=1 lbias=2
XB2P2 p2 s2 vreg vss tutrin_ring_tap side=5.66  wsw=6  fingers=1 lbias=2
XB2N2 n2 s2 vreg vss tutrin_ring_tap side=5.66  wsw=6  fingers=1 lbias=2
XB2P3 p3 s2 vreg vss tutrin_ring_tap side=5.66  wsw=6  fingers=1 lbias=2
XB2N3 n3 s2 vreg vss tutrin_ring_tap side=5.66  wsw=6  fingers=1 lbias=2

XB3P0 p0 s3 vreg vss tutrin_ring_tap side=8.06  wsw=12 fingers=2 lbias=1  ; 135 fF, twice bit 2 within 0.2%
XB3N0 n0 s3 vreg vss tutrin_ring_tap side=8.06  wsw=12 fingers=2 lbias=1
XB3P1 p1 s3 vreg vss tutrin_ring_tap side=8.06  wsw=12 fingers=2 lbias=1
XB3N1 n1 s3 vreg vss tutrin_ring_tap side=8.06  wsw=12 fingers=2 lbias=1
XB3P2 p2 s3 vreg vss tutrin_ring_tap side=8.06  wsw=12 fingers=2 lbias=1
XB3N2 n2 s3 vreg vss tutrin_ring_tap side=8.06  wsw=12 fingers=2 lbias=1
XB3P3 p3 s3 vreg vss tutrin_ring_tap side=8.06  wsw=12 fingers=2 lbias=1
XB3N3 n3 s3 vreg vss tutrin_ring_tap side=8.06  wsw=12 fingers=2 lbias=1

XB4P0 p0 s4 vreg vss tutrin_ring_tap side=11.46 wsw=24 fingers=4 lbias=0.5 ; 270 fF, twice bit 3 within 0.1%
XB4N0 n0 s4 vreg vss tutrin_ring_tap side=11.46 wsw=24 fingers=4 lbias=0.5
XB4P1 p1 s4 vreg vss tutrin_ring_tap side=11.46 wsw=24 fingers=4 lbias=0.5
XB4N1 n1 s4 vreg vss tutrin_ring_tap side=11.46 wsw=24 fingers=4 lbias=0.5
XB4P2 p2 s4 vreg vss tutrin_ring_tap side=11.46 wsw=24 fingers=4 lbias=0.5
XB4N2 n2 s4 vreg vss tutrin_ring_tap side=11.46 wsw=24 fingers=4 lbias=0.5
XB4P3 p3 s4 vreg vss tutrin_ring_tap side=11.46 wsw=24 fingers=4 lbias=0.5
XB4N3 n3 s4 vreg vss tutrin_ring_tap side=11.46 wsw=24 fingers=4 lbias=0.5

.ends tutrin_ring
