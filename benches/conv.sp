Radmote conversion bench
* The whole channel from a 10 us supply ramp through the trim, 40 settling cycles and
* a 400-cycle acquisition at iin. The conv command bench runs the packet deck beside it
* for Q+, Q- and Cint at the same corner.
* A longer ramp (tramp, a whole number of microseconds) moves every event after the ramp
* by tshift; the reset release stays at 2.25 us, so the logic waits for bias_ok.
.param iin=1n
.param tramp=10u
.param tshift={tramp-10u}
.csparam tshift={tramp-10u}
.include cells/radmote_window.spice
.include cells/radmote_afe.spice
.include benches/radmote_logic.inc
.include benches/window_load.inc

* Supplies and reference
Vsup vdd_src 0 pwl(0 0 {tramp} {vdd})
Rsup vdd_src vdd 2
Vrefs vref_src 0 {vref}
Rref vref_src vref 100

* Clock, rising at k+0.5 us and falling at k+1 us
Vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
Rclk clk_src clk 100

* Electrode
Iin 0 elec pwl(0 0 {11u+tshift} 0 {11.1u+tshift} {iin})
Celec elec 0 2p
Relec elec inm 50
* iin in nA, for the post script
Vmon_iin iin_mon 0 {iin*1e9}
Rmon_iin iin_mon 0 1meg

* Channel
Xafe vdd 0 vref inm out clk integ_rst sel_trim th4 th3 th2 th1 th0 tl4 tl3 tl2 tl1 tl0
+ pkt_p pkt_n pkt_2 cmp_hi cmp_lo bias_ok radmote_afe
Xlogic vdd 0 clk rst_n bias_ok cmp_hi cmp_lo acq trim_req
+ ptrim_req pi5 pi4 pi3 pi2 pi1 pi0 ni5 ni4 ni3 ni2 ni1 ni0 integ_rst sel_trim
+ th4 th3 th2 th1 th0 tl4 tl3 tl2 tl1 tl0 pkt_p pkt_n pkt_2
+ pp5 pp4 pp3 pp2 pp1 pp0 pn5 pn4 pn3 pn2 pn1 pn0 ptrim_busy ptrim_ok
+ c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ count_valid trim_done ovr radmote_logic

* Logic controls
Vrstn rst_n 0 pwl(0 0 2.25u 0 2.252u {vdd})
Vreq trim_req 0 0
* No packet-size trim, and stored codes of 0
Vpreq ptrim_req 0 0
Vpi5 pi5 0 0
Vpi4 pi4 0 0
Vpi3 pi3 0 0
Vpi2 pi2 0 0
Vpi1 pi1 0 0
Vpi0 pi0 0 0
Vni5 ni5 0 0
Vni4 ni4 0 0
Vni3 ni3 0 0
Vni2 ni2 0 0
Vni1 ni1 0 0
Vni0 ni0 0 0
Vacq acq 0 pwl(0 0 {100.75u+tshift} 0 {100.752u+tshift} {vdd} {500.75u+tshift} {vdd}
+ {500.752u+tshift} 0)

* XSPICE parts cut trtol to 1, which doubles the time points for no gain here. The trim
* runs inside this bench, so it keeps the trim bench's settings, KLU included.
.options reltol=1e-4 method=trap xtrtol=7 klu
.control
save v(xafe.xwin.xhi.pa_i) v(xafe.xwin.xhi.pa_r) v(xafe.xwin.xlo.pa_i) v(xafe.xwin.xlo.pa_r) v(sel_trim)
+ v(th4) v(th3) v(th2) v(th1) v(th0) v(tl4) v(tl3) v(tl2) v(tl1) v(tl0)
+ v(out) v(iin_mon) v(vdd) v(vref) v(xafe.xwin.th_hi) v(xafe.xwin.th_lo) v(c19) v(c18) v(c17) v(c16) v(c15) v(c14) v(c13) v(c12) v(c11) v(c10)
+ v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(trim_done) v(count_valid) i(vsup)
let tstop = 502e-6 + tshift
tran 10n $&tstop 0 200n
meas tran trim_done_s when v(trim_done)=0.9 rise=1
let t_valid_s_from = 480e-6 + tshift
meas tran valid_s when v(count_valid)=0.9 rise=1 from=$&t_valid_s_from
let t_supply_a_from = 101e-6 + tshift
let t_supply_a_to = 501e-6 + tshift
meas tran supply_a avg i(vsup) from=$&t_supply_a_from to=$&t_supply_a_to
let t_vdd_v_at = 300e-6 + tshift
meas tran vdd_v find v(vdd) at=$&t_vdd_v_at
let t_iin_na_at = 300e-6 + tshift
meas tran iin_na find v(iin_mon) at=$&t_iin_na_at

* Model start: the reset level that the trim worked against, the output at the first
* counted rising edge, and both thresholds
let t_reset_from = trim_done_s - 2.9e-6
let t_reset_to = trim_done_s - 0.6e-6
meas tran reset_v avg v(out) from=$&t_reset_from to=$&t_reset_to
let t_start_at = 100.499e-6 + tshift
meas tran start_v find v(out) at=$&t_start_at
meas tran th_hi_v find v(xafe.xwin.th_hi) at=$&t_iin_na_at
meas tran th_lo_v find v(xafe.xwin.th_lo) at=$&t_iin_na_at
meas tran vref_v find v(vref) at=$&t_iin_na_at

* Model trip points: each comparator's preamp difference at the decision of every trim
* bit (10 ns before the rising edges 19.5 to 3.5 us before trim_done), half a cycle and
* two and a half cycles after sel_trim falls, and the final codes
let hi_diff = v(xafe.xwin.xhi.pa_i) - v(xafe.xwin.xhi.pa_r)
let lo_diff = v(xafe.xwin.xlo.pa_i) - v(xafe.xwin.xlo.pa_r)
let t_bit4 = trim_done_s - 19.51e-6
let t_bit3 = trim_done_s - 15.51e-6
let t_bit2 = trim_done_s - 11.51e-6
let t_bit1 = trim_done_s - 7.51e-6
let t_bit0 = trim_done_s - 3.51e-6
meas tran hi_bit4 find hi_diff at=$&t_bit4
meas tran hi_bit3 find hi_diff at=$&t_bit3
meas tran hi_bit2 find hi_diff at=$&t_bit2
meas tran hi_bit1 find hi_diff at=$&t_bit1
meas tran hi_bit0 find hi_diff at=$&t_bit0
meas tran lo_bit4 find lo_diff at=$&t_bit4
meas tran lo_bit3 find lo_diff at=$&t_bit3
meas tran lo_bit2 find lo_diff at=$&t_bit2
meas tran lo_bit1 find lo_diff at=$&t_bit1
meas tran lo_bit0 find lo_diff at=$&t_bit0
let t_sel_from = trim_done_s - 4e-6
meas tran sel_off_s when v(sel_trim)=0.9 fall=1 from=$&t_sel_from
let t_settling = trim_done_s - 2.51e-6
let t_settled = trim_done_s - 0.51e-6
meas tran hi_settling find hi_diff at=$&t_settling
meas tran lo_settling find lo_diff at=$&t_settling
meas tran hi_settled find hi_diff at=$&t_settled
meas tran lo_settled find lo_diff at=$&t_settled
let t_code = trim_done_s + 0.5e-6
meas tran th4_v find v(th4) at=$&t_code
meas tran th3_v find v(th3) at=$&t_code
meas tran th2_v find v(th2) at=$&t_code
meas tran th1_v find v(th1) at=$&t_code
meas tran th0_v find v(th0) at=$&t_code
meas tran tl4_v find v(tl4) at=$&t_code
meas tran tl3_v find v(tl3) at=$&t_code
meas tran tl2_v find v(tl2) at=$&t_code
meas tran tl1_v find v(tl1) at=$&t_code
meas tran tl0_v find v(tl0) at=$&t_code
let t_end = 501.9e-6 + tshift
meas tran bit19 find v(c19) at=$&t_end
meas tran bit18 find v(c18) at=$&t_end
meas tran bit17 find v(c17) at=$&t_end
meas tran bit16 find v(c16) at=$&t_end
meas tran bit15 find v(c15) at=$&t_end
meas tran bit14 find v(c14) at=$&t_end
meas tran bit13 find v(c13) at=$&t_end
meas tran bit12 find v(c12) at=$&t_end
meas tran bit11 find v(c11) at=$&t_end
meas tran bit10 find v(c10) at=$&t_end
meas tran bit9 find v(c9) at=$&t_end
meas tran bit8 find v(c8) at=$&t_end
meas tran bit7 find v(c7) at=$&t_end
meas tran bit6 find v(c6) at=$&t_end
meas tran bit5 find v(c5) at=$&t_end
meas tran bit4 find v(c4) at=$&t_end
meas tran bit3 find v(c3) at=$&t_end
meas tran bit2 find v(c2) at=$&t_end
meas tran bit1 find v(c1) at=$&t_end
meas tran bit0 find v(c0) at=$&t_end
echo "tshift_s = $&tshift"
echo "settling_s = $&t_settling"
rusage all
.endc
.end
