Radmote packet charge bench
* The core closed around its own OTA, with its packet driver and the real window on out.
* Single packets of each sign after an idle cycle and straight after a packet of each sign,
* a double -Q and a double +Q packet after an idle cycle, then a 100 pA step for Cint.
.include cells/radmote_window.spice
.include benches/packet_codes.inc
.include benches/packet_code_pins.inc

* Supplies and reference
Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd 2
Vrefs vref_src 0 {vref}
Rref vref_src vref 100

* Clock, rising at k+0.5 us and falling at k+1 us, for cycles 0 to 11
* It stops low after 12 us, because the Cint ramp needs no clock and each idle edge costs
* time points. The drift that the ramp is corrected for is taken with the clock stopped too.
Vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u 12)
Rclk clk_src clk 100

* The window's clock is held low, so its latches never run and it loads out as in the channel
Vwclk wclk_src 0 0
Rwclk wclk_src wclk 100

* Electrode, with the Cint step from 15 us
Iin 0 elec pwl(0 0 15u 0 15.05u 100p)
Celec elec 0 2p
Relec elec inm 50

* Blocks
Xbias vdd 0 ib_ota ib_cmp_hi ib_cmp_lo ib_th bias_ok radmote_bias
Xcore vdd 0 vref inm out out rst pkt pre bot_a bot_b ib_ota radmote_core
Xdrv vdd 0 vref lo_p lo_n clk pkt_p pkt_n pkt_2 pkt pre bot_a bot_b radmote_pktdrv
Xref vdd 0 vref cp5 cp4 cp3 cp2 cp1 cp0 cn5 cn4 cn3 cn2 cn1 cn0 lo_p lo_n radmote_pktref
Xwin vdd 0 vref out wclk sel_trim th4 th3 th2 th1 th0 tl4 tl3 tl2 tl1 tl0
+ ib_cmp_hi ib_cmp_lo ib_th cmp_hi cmp_lo radmote_window

* Window controls, both trim codes at 16
Vsel sel_src 0 0
Rsel sel_src sel_trim 1k
Vcode_one code_one 0 {vdd}
Vcode_zero code_zero 0 0
Rth4 code_one th4 1k
Rth3 code_zero th3 1k
Rth2 code_zero th2 1k
Rth1 code_zero th1 1k
Rth0 code_zero th0 1k
Rtl4 code_one tl4 1k
Rtl3 code_zero tl3 1k
Rtl2 code_zero tl2 1k
Rtl1 code_zero tl1 1k
Rtl0 code_zero tl0 1k

* Packet-size codes
Xcodes cp5 cp4 cp3 cp2 cp1 cp0 cn5 cn4 cn3 cn2 cn1 cn0 0 radmote_code_pins cp1={code_p} cn1={code_n}

* Reset, released at 0.25 us
Vrst rst_src 0 pwl(0 {vdd} 0.25u {vdd} 0.252u 0)
Rrst rst_src rst 1k

* Packet requests, changing 3 ns after the falling edge as the logic's outputs do
* -Q in cycle 1 and +Q in 3 after idle cycles; +Q after +Q in 4, -Q after +Q in 5, -Q after
* -Q in 6 and +Q after -Q in 7; double -Q in 9 and double +Q in 11 after idle cycles.
Vpn pn_src 0 pwl(0 0 1.003u 0 1.005u {vdd} 2.003u {vdd} 2.005u 0 5.003u 0 5.005u {vdd} 7.003u {vdd} 7.005u 0 9.003u 0 9.005u {vdd} 10.003u {vdd} 10.005u 0)
Rpn pn_src pkt_n 1k
Vpp pp_src 0 pwl(0 0 3.003u 0 3.005u {vdd} 5.003u {vdd} 5.005u 0 7.003u 0 7.005u {vdd} 8.003u {vdd} 8.005u 0 11.003u 0 11.005u {vdd} 12.003u {vdd} 12.005u 0)
Rpp pp_src pkt_p 1k
Vp2 p2_src 0 pwl(0 0 9.003u 0 9.005u {vdd} 10.003u {vdd} 10.005u 0 11.003u 0 11.005u {vdd} 12.003u {vdd} 12.005u 0)
Rp2 p2_src pkt_2 1k

* At reltol 1e-4 a packet's charge moved by up to 3 % with the time steps that the
* cycles before it happened to take, which read as a charge that depends on the packet
* before. At 2e-5 every charge lies within 0.15 % of a 1e-6 run, at 1.5 times the
* iterations, and 1e-5 would leave the model bench no margin on its budget.
.options reltol=2e-5 method=trap klu
.control
save v(out) v(clk) v(vref) v(inm) v(bot_a) v(lo_p) v(lo_n) i(vrefs) @r.xref.xr19.xr8.rhead[i] v(xcore.top) v(xcore.pkt_on) v(xwin.xhi.pa_i) v(xwin.xhi.pa_r) v(xwin.xlo.pa_i) v(xwin.xlo.pa_r)
tran 10n 26u 0 200n
let hi_diff = v(xwin.xhi.pa_i) - v(xwin.xhi.pa_r)
let lo_diff = v(xwin.xlo.pa_i) - v(xwin.xlo.pa_r)
let ivref = -i(vrefs)

* output before the first packet and after each cycle
meas tran level0 find v(out) at=0.95u
meas tran level1 find v(out) at=1.95u
meas tran level2 find v(out) at=2.95u
meas tran level3 find v(out) at=3.95u
meas tran level4 find v(out) at=4.95u
meas tran level5 find v(out) at=5.95u
meas tran level6 find v(out) at=6.95u
meas tran level7 find v(out) at=7.95u
meas tran level8 find v(out) at=8.95u
meas tran level9 find v(out) at=9.95u
meas tran level10 find v(out) at=10.95u
meas tran level11 find v(out) at=11.95u

* Output 5 ns before the rising edge, at the edge where the comparators latch, and 5 ns
* after it. Cycle 0 has no packet and is the reference.
meas tran before0 find v(out) at=0.496u
meas tran before1 find v(out) at=1.496u
meas tran before2 find v(out) at=2.496u
meas tran before3 find v(out) at=3.496u
meas tran before4 find v(out) at=4.496u
meas tran before5 find v(out) at=5.496u
meas tran before6 find v(out) at=6.496u
meas tran before7 find v(out) at=7.496u
meas tran before8 find v(out) at=8.496u
meas tran before9 find v(out) at=9.496u
meas tran before10 find v(out) at=10.496u
meas tran before11 find v(out) at=11.496u
meas tran edge0 find v(out) at=0.501u
meas tran edge1 find v(out) at=1.501u
meas tran edge2 find v(out) at=2.501u
meas tran edge3 find v(out) at=3.501u
meas tran edge4 find v(out) at=4.501u
meas tran edge5 find v(out) at=5.501u
meas tran edge6 find v(out) at=6.501u
meas tran edge7 find v(out) at=7.501u
meas tran edge8 find v(out) at=8.501u
meas tran edge9 find v(out) at=9.501u
meas tran edge10 find v(out) at=10.501u
meas tran edge11 find v(out) at=11.501u
meas tran latch0 find v(out) at=0.506u
meas tran latch1 find v(out) at=1.506u
meas tran latch2 find v(out) at=2.506u
meas tran latch3 find v(out) at=3.506u
meas tran latch4 find v(out) at=4.506u
meas tran latch5 find v(out) at=5.506u
meas tran latch6 find v(out) at=6.506u
meas tran latch7 find v(out) at=7.506u
meas tran latch8 find v(out) at=8.506u
meas tran latch9 find v(out) at=9.506u
meas tran latch10 find v(out) at=10.506u
meas tran latch11 find v(out) at=11.506u

* delay from the clock edge to the packet switch opening, single -Q and double +Q
meas tran clock_rise1 when v(clk)=0.9 rise=1 from=1.4u
meas tran switch_open1 when v(xcore.pkt_on)=0.9 fall=1 from=1.4u
meas tran clock_rise11 when v(clk)=0.9 rise=1 from=11.4u
meas tran switch_open11 when v(xcore.pkt_on)=0.9 fall=1 from=11.4u

* What is still to pass the packet switch 100 ns after it closes, and how far the top
* plate strays from vref, in the single -Q packet of cycle 1
meas tran switch_close1 when v(xcore.pkt_on)=0.9 rise=1 from=0.9u
let t_transfer = switch_close1 + 100e-9
meas tran top_100 find v(xcore.top) at=$&t_transfer
meas tran bottom_100 find v(bot_a) at=$&t_transfer
meas tran top_end find v(xcore.top) at=1.495u
meas tran bottom_end find v(bot_a) at=1.495u
meas tran top_high max v(xcore.top) from=switch_close1 to=1.495u
meas tran top_low min v(xcore.top) from=switch_close1 to=1.495u
meas tran vref_level find v(vref) at=0.95u

* Low levels, and the ladder's current from vref through its top unit in the idle cycle 0
* and at its extremes
meas tran lo_p_level find v(lo_p) at=0.95u
meas tran lo_n_level find v(lo_n) at=0.95u
meas tran ladder_idle find @r.xref.xr19.xr8.rhead[i] at=0.95u
meas tran ladder_max max @r.xref.xr19.xr8.rhead[i] from=0.95u to=12u
meas tran ladder_min min @r.xref.xr19.xr8.rhead[i] from=0.95u to=12u

* Plates and inm 1 ns before the clock edge that opens the packet switch, single -Q and +Q
meas tran open_top1 find v(xcore.top) at=1.499u
meas tran open_inm1 find v(inm) at=1.499u
meas tran open_bottom1 find v(bot_a) at=1.499u
meas tran open_top3 find v(xcore.top) at=3.499u
meas tran open_inm3 find v(inm) at=3.499u
meas tran open_bottom3 find v(bot_a) at=3.499u

* Current out of the vref pin and the pin's level in each packet cycle
meas tran vref_out_max1 max ivref from=1u to=2u
meas tran vref_out_min1 min ivref from=1u to=2u
meas tran vref_max1 max v(vref) from=1u to=2u
meas tran vref_min1 min v(vref) from=1u to=2u
meas tran vref_out_max3 max ivref from=3u to=4u
meas tran vref_out_min3 min ivref from=3u to=4u
meas tran vref_max3 max v(vref) from=3u to=4u
meas tran vref_min3 min v(vref) from=3u to=4u
meas tran vref_out_max4 max ivref from=4u to=5u
meas tran vref_out_min4 min ivref from=4u to=5u
meas tran vref_max4 max v(vref) from=4u to=5u
meas tran vref_min4 min v(vref) from=4u to=5u
meas tran vref_out_max5 max ivref from=5u to=6u
meas tran vref_out_min5 min ivref from=5u to=6u
meas tran vref_max5 max v(vref) from=5u to=6u
meas tran vref_min5 min v(vref) from=5u to=6u
meas tran vref_out_max6 max ivref from=6u to=7u
meas tran vref_out_min6 min ivref from=6u to=7u
meas tran vref_max6 max v(vref) from=6u to=7u
meas tran vref_min6 min v(vref) from=6u to=7u
meas tran vref_out_max7 max ivref from=7u to=8u
meas tran vref_out_min7 min ivref from=7u to=8u
meas tran vref_max7 max v(vref) from=7u to=8u
meas tran vref_min7 min v(vref) from=7u to=8u
meas tran vref_out_max9 max ivref from=9u to=10u
meas tran vref_out_min9 min ivref from=9u to=10u
meas tran vref_max9 max v(vref) from=9u to=10u
meas tran vref_min9 min v(vref) from=9u to=10u
meas tran vref_out_max11 max ivref from=11u to=12u
meas tran vref_out_min11 min ivref from=11u to=12u
meas tran vref_max11 max v(vref) from=11u to=12u
meas tran vref_min11 min v(vref) from=11u to=12u

* preamp outputs, which the latches compare, at the same times
meas tran hi_before0 find hi_diff at=0.496u
meas tran hi_edge0 find hi_diff at=0.501u
meas tran hi_latch0 find hi_diff at=0.506u
meas tran lo_before0 find lo_diff at=0.496u
meas tran lo_edge0 find lo_diff at=0.501u
meas tran lo_latch0 find lo_diff at=0.506u
meas tran hi_before1 find hi_diff at=1.496u
meas tran hi_edge1 find hi_diff at=1.501u
meas tran hi_latch1 find hi_diff at=1.506u
meas tran lo_before1 find lo_diff at=1.496u
meas tran lo_edge1 find lo_diff at=1.501u
meas tran lo_latch1 find lo_diff at=1.506u
meas tran hi_before3 find hi_diff at=3.496u
meas tran hi_edge3 find hi_diff at=3.501u
meas tran hi_latch3 find hi_diff at=3.506u
meas tran lo_before3 find lo_diff at=3.496u
meas tran lo_edge3 find lo_diff at=3.501u
meas tran lo_latch3 find lo_diff at=3.506u
meas tran hi_before9 find hi_diff at=9.496u
meas tran hi_edge9 find hi_diff at=9.501u
meas tran hi_latch9 find hi_diff at=9.506u
meas tran lo_before9 find lo_diff at=9.496u
meas tran lo_edge9 find lo_diff at=9.501u
meas tran lo_latch9 find lo_diff at=9.506u
meas tran hi_before11 find hi_diff at=11.496u
meas tran hi_edge11 find hi_diff at=11.501u
meas tran hi_latch11 find hi_diff at=11.506u
meas tran lo_before11 find lo_diff at=11.496u
meas tran lo_edge11 find lo_diff at=11.501u
meas tran lo_latch11 find lo_diff at=11.506u

* Cint from the 100 pA step, less the drift before it
meas tran drift0 find v(out) at=12.95u
meas tran drift1 find v(out) at=14.95u
meas tran ramp0 find v(out) at=15.95u
meas tran ramp1 find v(out) at=25.95u
rusage all
.endc
.end
