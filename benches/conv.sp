Radmote conversion bench
* The whole channel from a 10 us supply ramp through the trim, 40 settling cycles and
* a 400-cycle acquisition at iin. A replica core in the same run measures Q+, Q- and Cint.
.param iin=1n
.include cells/radmote_window.spice
.include cells/radmote_afe.spice
.include benches/radmote_logic.inc

* Supplies and reference
Vsup vdd_src 0 pwl(0 0 10u {vdd})
Rsup vdd_src vdd 2
Vsupr vddr_src 0 pwl(0 0 10u {vdd})
Rsupr vddr_src vddr 2
Vrefs vref_src 0 {vref}
Rref vref_src vref 100

* Clock, rising at k+0.5 us and falling at k+1 us
Vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
Rclk clk_src clk 100

* Electrode
Iin 0 elec pwl(0 0 11u 0 11.1u {iin})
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
Vacq acq 0 pwl(0 0 100.75u 0 100.752u {vdd} 500.75u {vdd} 500.752u 0)

* Replica for Q and Cint, on its own supply so that it stays out of the power figure
Xbiasr vddr 0 ib_r ib_hi_r ib_lo_r ib_th_r nc_ok radmote_bias
Xcorer vddr 0 vref inm_r out_r out_r rst_r pkt_r pre_r bota_r botb_r ib_r radmote_core
Xdrvr vddr 0 vref clk pp_r pn_r p2_r pkt_r pre_r bota_r botb_r radmote_pktdrv
Cw_ib_r ib_r 0 5f
Cw_ib_hi_r ib_hi_r 0 5f
Cw_ib_lo_r ib_lo_r 0 5f
Cw_ib_th_r ib_th_r 0 5f

* Replica window as the core's load and the bias outputs' load
* Its clock is held low, so both latches stay in reset and only the preamps draw current.
* The trim code sits at mid-scale (16).
Xwinr vddr 0 vref out_r clkw_r selw_r one_r zero_r zero_r zero_r zero_r one_r zero_r zero_r zero_r zero_r
+ ib_hi_r ib_lo_r ib_th_r nc_hi nc_lo radmote_window
Vclkw_r clkw_rs 0 0
Rclkw_r clkw_rs clkw_r 100
Vselw_r selw_rs 0 0
Rselw_r selw_rs selw_r 1k
Vone_r one_rs 0 pwl(0 0 10u {vdd})
Rone_r one_rs one_r 1k
Vzero_r zero_rs 0 0
Rzero_r zero_rs zero_r 1k

* Replica electrode, reset and packet requests
Ielec_r 0 elec_r pwl(0 0 100u 0 100.05u 100p 150u 100p 150.05u 0)
Celec_r elec_r 0 2p
Relec_r elec_r inm_r 50
Vrst_r rst_rs 0 pwl(0 {vdd} 60.25u {vdd} 60.252u 0)
Rrst_r rst_rs rst_r 1k
* -Q packets at 70, 74 and 78 us, +Q packets at 82, 86 and 90 us
Vpn_r pn_rs 0 pwl(0 0 70.003u 0 70.005u {vdd} 71.003u {vdd} 71.005u 0
+ 74.003u 0 74.005u {vdd} 75.003u {vdd} 75.005u 0 78.003u 0 78.005u {vdd} 79.003u {vdd} 79.005u 0)
Rpn_r pn_rs pn_r 1k
Vpp_r pp_rs 0 pwl(0 0 82.003u 0 82.005u {vdd} 83.003u {vdd} 83.005u 0
+ 86.003u 0 86.005u {vdd} 87.003u {vdd} 87.005u 0 90.003u 0 90.005u {vdd} 91.003u {vdd} 91.005u 0)
Rpp_r pp_rs pp_r 1k
Vp2_r p2_r 0 0

* XSPICE parts cut trtol to 1, which doubles the time points for no gain here. The trim
* runs inside this bench, so it keeps the trim bench's settings.
.options reltol=1e-4 method=trap xtrtol=7
.control
save v(out) v(out_r) v(iin_mon) v(vdd) v(c19) v(c18) v(c17) v(c16) v(c15) v(c14) v(c13) v(c12) v(c11) v(c10)
+ v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(trim_done) v(count_valid) i(vsup)
tran 10n 502u 0 200n
meas tran trim_done_s when v(trim_done)=0.9 rise=1
meas tran valid_s when v(count_valid)=0.9 rise=1 from=480u
meas tran supply_a avg i(vsup) from=101u to=501u
meas tran vdd_v find v(vdd) at=300u
meas tran iin_na find v(iin_mon) at=300u
meas tran r0 find v(out_r) at=69.9u
meas tran r1 find v(out_r) at=73.9u
meas tran r2 find v(out_r) at=77.9u
meas tran r3 find v(out_r) at=81.9u
meas tran r4 find v(out_r) at=85.9u
meas tran r5 find v(out_r) at=89.9u
meas tran r6 find v(out_r) at=93.9u
meas tran ramp0 find v(out_r) at=105u
meas tran ramp1 find v(out_r) at=145u
meas tran bit19 find v(c19) at=501.9u
meas tran bit18 find v(c18) at=501.9u
meas tran bit17 find v(c17) at=501.9u
meas tran bit16 find v(c16) at=501.9u
meas tran bit15 find v(c15) at=501.9u
meas tran bit14 find v(c14) at=501.9u
meas tran bit13 find v(c13) at=501.9u
meas tran bit12 find v(c12) at=501.9u
meas tran bit11 find v(c11) at=501.9u
meas tran bit10 find v(c10) at=501.9u
meas tran bit9 find v(c9) at=501.9u
meas tran bit8 find v(c8) at=501.9u
meas tran bit7 find v(c7) at=501.9u
meas tran bit6 find v(c6) at=501.9u
meas tran bit5 find v(c5) at=501.9u
meas tran bit4 find v(c4) at=501.9u
meas tran bit3 find v(c3) at=501.9u
meas tran bit2 find v(c2) at=501.9u
meas tran bit1 find v(c1) at=501.9u
meas tran bit0 find v(c0) at=501.9u
rusage all
.endc
.end
