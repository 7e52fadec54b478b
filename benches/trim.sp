Radmote trim bench
* Bias, thresholds, both comparators, the core with its OTA in reset as their source,
* and the logic. After the trim a small input current walks the output across the low
* threshold and then back up across the high one.
.include cells/radmote_window.spice
.include benches/radmote_logic.inc

* Supplies and reference
Vsup vdd_src 0 pwl(0 0 10u {vdd})
Rsup vdd_src vdd 2
Vrefs vref_src 0 {vref}
Rref vref_src vref 100

* Clock, rising at k+0.5 us and falling at k+1 us
Vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
Rclk clk_src clk 100

* Electrode and walking current
* From 60 us, 3 nA for 2.5 us takes the output 7.5 mV down fast, and 0.5 nA walks it
* 13 mV further at 0.5 mV a cycle across the low threshold. Then 6 nA for 4.7 us brings
* it back to 7.7 mV above the reset level, and 0.5 nA walks it up across the high one.
* Both slow stretches span the threshold of each sign-off corner (12.4 to 18.4 mV) by 4 mV.
Iin 0 elec pwl(0 0 60u 0 60.05u 3n 62.5u 3n 62.55u 0.5n 88.5u 0.5n 88.55u -6n
+ 93.2u -6n 93.25u -0.5n 119.25u -0.5n 119.3u 0)
Celec elec 0 2p
Relec elec inm 50

* Blocks
Xbias vdd 0 ib_ota_m ib_cmp_hi ib_cmp_lo ib_th bias_ok radmote_bias
Vib_ota ib_ota_m ib_ota 0
Xcore vdd 0 vref inm out out integ_rst pkt pre bot_a bot_b ib_ota radmote_core
Xwin vdd 0 vref out clk sel_trim th4 th3 th2 th1 th0 tl4 tl3 tl2 tl1 tl0
+ ib_cmp_hi ib_cmp_lo ib_th cmp_hi cmp_lo radmote_window
Xlogic vdd 0 clk rst_n bias_ok cmp_hi cmp_lo acq trim_req integ_rst sel_trim
+ th4 th3 th2 th1 th0 tl4 tl3 tl2 tl1 tl0 pkt_p pkt_n pkt_2
+ c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ count_valid trim_done ovr radmote_logic

* No packets in this bench: the packet switch stays open, the top plate precharged, and
* the logic's packet requests go nowhere
Vpkt pkt_s 0 0
Rpkt pkt_s pkt 1k
Vpre pre_s 0 {vdd}
Rpre pre_s pre 1k
Vbota bot_a 0 0
Vbotb bot_b 0 0
Vrstn rst_n 0 pwl(0 0 2.25u 0 2.252u {vdd})
Vreq trim_req 0 0
Vacq acq 0 0

* XSPICE parts cut trtol to 1, which doubles the time points for no gain here. Keep these
* tolerances: xtrtol=20 moved the low trip point by 2.5 mV and reltol=3e-4 by 5 mV, while
* the trapezoidal rule stays within one walk step of gear and takes a fifth fewer iterations.
.options reltol=1e-4 method=trap xtrtol=7
.control
save v(out) v(vref) v(xwin.th_hi) v(xwin.th_lo) v(pkt_p) v(pkt_n) v(trim_done) i(vib_ota)
tran 10n 120u 0 200n
meas tran ib_final find i(vib_ota) at=58u
let ib95 = 0.95 * ib_final
meas tran bias_95_s when i(vib_ota)=$&ib95 cross=1
meas tran trim_done_s when v(trim_done)=0.9 rise=1
meas tran reset_v find v(out) when v(trim_done)=0.9 rise=1
meas tran vth_hi find v(xwin.th_hi) at=59u
meas tran vth_lo find v(xwin.th_lo) at=59u
meas tran vref_v find v(vref) at=59u
meas tran down0 find v(out) at=63.4u
meas tran down1 find v(out) at=73.4u
meas tran up0 find v(out) at=94.4u
meas tran up1 find v(out) at=104.4u

* Trips as the logic registers them, by the packet request it makes at the falling edge.
* The comparator outputs themselves can glitch for a few ns while the latch decides, and
* the logic never samples them then.
meas tran lo_s when v(pkt_n)=0.9 rise=1 from=60u
meas tran trip_lo_v find v(out) when v(pkt_n)=0.9 rise=1 from=60u
meas tran hi_s when v(pkt_p)=0.9 rise=1 from=93.2u
meas tran trip_hi_v find v(out) when v(pkt_p)=0.9 rise=1 from=93.2u

rusage all
.endc
.end
