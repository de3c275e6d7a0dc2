Tutrin ring currents: band 31 on a 1.56 V bench rail, running and then held
* ==============================================================================
* ring_currents.sp - supply current of every ring device, running and held
* ==============================================================================

.include ../spice/tutrin_ring.spice
.include ../spice/tutrin_lvshift.spice

* ------------------------------------------------------------------------------
* Bench rail, as in ring_alone
* ------------------------------------------------------------------------------
* 1.56 V, the top of the span the loop is characterised over: the window's top
* at 1.89 V is 1.512 V, so the ring runs above the 1.4 V of the range rows.

Vrail rail_s 0 1.56
Rrail rail_s rail_r 2
Lrail rail_r vreg 1n
Cdec  vreg dec_r 200p
Rdec  dec_r 0 0.5
Vvreg vreg vreg_ring 0
Vvss  vss_ring 0 0

Vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Controls: band 31, released at 2 ns and held again from 60 ns
* ------------------------------------------------------------------------------

Vhold hold_s 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 60n 0 60.1n {vdd})
Rhold hold_s hold 1k
Vbits bits_s 0 {vdd}
Rb0 bits_s b0 1k
Rb1 bits_s b1 1k
Rb2 bits_s b2 1k
Rb3 bits_s b3 1k
Rb4 bits_s b4 1k

xring vreg_ring vss_ring hold b0 b1 b2 b3 b4 p0 n0 p1 n1 p2 n2 p3 n3 tutrin_ring

xls0 vdd 0 vreg p0 n0 clk  clkb tutrin_lvshift
xls1 vdd 0 vreg p1 n1 d1p  d1n  tutrin_lvshift
xls2 vdd 0 vreg p2 n2 bufp bufn tutrin_lvshift
xls3 vdd 0 vreg p3 n3 d3p  d3n  tutrin_lvshift
Cclk  clk  0 10f
Cclkb clkb 0 6f
Cbufp bufp 0 15f
Cbufn bufn 0 15f
Cd1p  d1p  0 6f
Cd1n  d1n  0 6f
Cd3p  d3p  0 6f
Cd3n  d3n  0 6f

* ------------------------------------------------------------------------------
* Averages
* ------------------------------------------------------------------------------
* Running: 16 whole periods after 30 ns. Held: the last 10 ns, after the
* hold has settled. Each figure is a mean drain current in amperes (negative
* for the pull-ups), or the mean current into the ring at vreg and out at vss.

.options method=trap
.control
set num_threads=1
save v(p0) v(n0) i(vvreg) i(vvss)
foreach stage 0 1 2 3
  foreach device xmpp xmpn xmlpp xmlpn
    save @m.xring.xs{$stage}.{$device}.msky130_fd_pr__pfet_01v8[id]
  end
  foreach device xmnp xmnn xmlnp xmlnn
    save @m.xring.xs{$stage}.{$device}.msky130_fd_pr__nfet_01v8_lvt[id]
  end
end
save @m.xring.xmhp.msky130_fd_pr__nfet_01v8_lvt[id] @m.xring.xmhn.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xring.xmhh.msky130_fd_pr__pfet_01v8[id] @m.xring.xmhf.msky130_fd_pr__nfet_01v8_lvt[id] @m.xring.xmbl.msky130_fd_pr__nfet_01v8[id]
tran 5p 100n 0 20p

meas tran t_start when v(p0)=v(n0) rise=1 td=30n
meas tran t_stop when v(p0)=v(n0) rise=17 td=30n
if t_start > 0 & t_stop > t_start & t_stop < 60n
  let run_from = t_start
  let run_to = t_stop
else
  echo "ERROR: the ring made fewer than 17 cycles between 30 and 60 ns"
  quit 1
end

foreach mode run held
  strcmp held_mode $mode held
  if $held_mode = 0
    let from = 80n
    let to = 100n
  else
    let from = run_from
    let to = run_to
  end
  meas tran {$mode}_vreg avg i(vvreg) from=$&from to=$&to
  meas tran {$mode}_vss avg i(vvss) from=$&from to=$&to
  foreach stage 0 1 2 3
    foreach device xmpp xmpn xmlpp xmlpn
      meas tran {$mode}_s{$stage}_{$device} avg @m.xring.xs{$stage}.{$device}.msky130_fd_pr__pfet_01v8[id] from=$&from to=$&to
    end
    foreach device xmnp xmnn xmlnp xmlnn
      meas tran {$mode}_s{$stage}_{$device} avg @m.xring.xs{$stage}.{$device}.msky130_fd_pr__nfet_01v8_lvt[id] from=$&from to=$&to
    end
  end
  meas tran {$mode}_xmhp avg @m.xring.xmhp.msky130_fd_pr__nfet_01v8_lvt[id] from=$&from to=$&to
  meas tran {$mode}_xmhh avg @m.xring.xmhh.msky130_fd_pr__pfet_01v8[id] from=$&from to=$&to
  meas tran {$mode}_xmhf avg @m.xring.xmhf.msky130_fd_pr__nfet_01v8_lvt[id] from=$&from to=$&to
  meas tran {$mode}_xmbl avg @m.xring.xmbl.msky130_fd_pr__nfet_01v8[id] from=$&from to=$&to
  meas tran {$mode}_xmhn avg @m.xring.xmhn.msky130_fd_pr__nfet_01v8_lvt[id] from=$&from to=$&to
end
.endc
.end
