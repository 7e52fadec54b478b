Radmote conversion bench
* The whole channel from a 10 us supply ramp through the trim, 40 settling cycles and
* a 400-cycle acquisition at iin. A replica core in the same run measures Q+, Q- and Cint.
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
Vsupr vddr_src 0 pwl(0 0 {tramp} {vdd})
Rsupr vddr_src vddr 2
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
Xlogic vdd 0 clk rst_n bias_ok cmp_hi cmp_lo acq trim_req integ_rst sel_trim
+ th4 th3 th2 th1 th0 tl4 tl3 tl2 tl1 tl0 pkt_p pkt_n pkt_2
+ c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ count_valid trim_done ovr radmote_logic

* Logic controls
Vrstn rst_n 0 pwl(0 0 2.25u 0 2.252u {vdd})
Vreq trim_req 0 0
Vacq acq 0 pwl(0 0 {100.75u+tshift} 0 {100.752u+tshift} {vdd} {500.75u+tshift} {vdd}
+ {500.752u+tshift} 0)

* Replica for Q and Cint, on its own supply so that it stays out of the power figure
Xbiasr vddr 0 ib_r ib_hi_r ib_lo_r ib_th_r nc_ok radmote_bias
Xcorer vddr 0 vref inm_r out_r out_r rst_r pkt_r pre_r bota_r botb_r ib_r radmote_core
Xdrvr vddr 0 vref clk pp_r pn_r p2_r pkt_r pre_r bota_r botb_r radmote_pktdrv
Cw_ib_r ib_r 0 5f
Cw_ib_hi_r ib_hi_r 0 5f
Cw_ib_lo_r ib_lo_r 0 5f
Cw_ib_th_r ib_th_r 0 5f

* Replica window load
* The preamps of both comparators and the thresholds load out_r and the bias outputs as
* the window does. The latches and trim logic load neither, and a full idle window here
* cost a quarter of the run's time.
Xwinr vddr 0 vref out_r ib_hi_r ib_lo_r ib_th_r radmote_window_load

* Replica electrode, reset and packet requests
Ielec_r 0 elec_r pwl(0 0 {100u+tshift} 0 {100.05u+tshift} 100p {150u+tshift} 100p {150.05u+tshift} 0)
Celec_r elec_r 0 2p
Relec_r elec_r inm_r 50
Vrst_r rst_rs 0 pwl(0 {vdd} {60.25u+tshift} {vdd} {60.252u+tshift} 0)
Rrst_r rst_rs rst_r 1k
* -Q packets at 70, 74 and 78 us, +Q packets at 82, 86 and 90 us
Vpn_r pn_rs 0 pwl(0 0 {70.003u+tshift} 0 {70.005u+tshift} {vdd} {71.003u+tshift} {vdd}
+ {71.005u+tshift} 0 {74.003u+tshift} 0 {74.005u+tshift} {vdd} {75.003u+tshift} {vdd}
+ {75.005u+tshift} 0 {78.003u+tshift} 0 {78.005u+tshift} {vdd} {79.003u+tshift} {vdd}
+ {79.005u+tshift} 0)
Rpn_r pn_rs pn_r 1k
Vpp_r pp_rs 0 pwl(0 0 {82.003u+tshift} 0 {82.005u+tshift} {vdd} {83.003u+tshift} {vdd}
+ {83.005u+tshift} 0 {86.003u+tshift} 0 {86.005u+tshift} {vdd} {87.003u+tshift} {vdd}
+ {87.005u+tshift} 0 {90.003u+tshift} 0 {90.005u+tshift} {vdd} {91.003u+tshift} {vdd}
+ {91.005u+tshift} 0)
Rpp_r pp_rs pp_r 1k
Vp2_r p2_r 0 0

* XSPICE parts cut trtol to 1, which doubles the time points for no gain here. The trim
* runs inside this bench, so it keeps the trim bench's settings, KLU included.
.options reltol=1e-4 method=trap xtrtol=7 klu
.control
save v(out) v(out_r) v(iin_mon) v(vdd) v(c19) v(c18) v(c17) v(c16) v(c15) v(c14) v(c13) v(c12) v(c11) v(c10)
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
let t_r0_at = 69.9e-6 + tshift
meas tran r0 find v(out_r) at=$&t_r0_at
let t_r1_at = 73.9e-6 + tshift
meas tran r1 find v(out_r) at=$&t_r1_at
let t_r2_at = 77.9e-6 + tshift
meas tran r2 find v(out_r) at=$&t_r2_at
let t_r3_at = 81.9e-6 + tshift
meas tran r3 find v(out_r) at=$&t_r3_at
let t_r4_at = 85.9e-6 + tshift
meas tran r4 find v(out_r) at=$&t_r4_at
let t_r5_at = 89.9e-6 + tshift
meas tran r5 find v(out_r) at=$&t_r5_at
let t_r6_at = 93.9e-6 + tshift
meas tran r6 find v(out_r) at=$&t_r6_at
let t_ramp0_at = 105e-6 + tshift
meas tran ramp0 find v(out_r) at=$&t_ramp0_at
let t_ramp1_at = 145e-6 + tshift
meas tran ramp1 find v(out_r) at=$&t_ramp1_at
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
rusage all
.endc
.end
