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
* 0.3 nA from 80 us takes the output 24 mV down, 5 nA for 6 us brings it back over
* the reset level, and 0.3 nA the other way walks it up across the high threshold.
Iin 0 elec pwl(0 0 80u 0 80.05u 0.3n 160u 0.3n 160.05u -5n 166u -5n 166.05u -0.3n)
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

* No packets in this bench: the packet switch stays open, the top plate precharged
Vpkt pkt_s 0 0
Rpkt pkt_s pkt 1k
Vpre pre_s 0 {vdd}
Rpre pre_s pre 1k
Vbota bot_a 0 0
Vbotb bot_b 0 0
Vrstn rst_n 0 pwl(0 0 12.25u 0 12.252u {vdd})
Vreq trim_req 0 0
Vacq acq 0 0

.options reltol=1e-4 method=gear
.control
save v(out) v(vref) v(xwin.th_hi) v(xwin.th_lo) v(cmp_hi) v(cmp_lo) v(trim_done) i(vib_ota)
tran 5n 232u
meas tran ib_final find i(vib_ota) at=75u
let ib = abs(i(vib_ota))
let above = ib gt (0.95 * abs(ib_final))
let bias_95_us = 1e6 * vecmin(time + (1 - above))
print bias_95_us
meas tran trim_done_us when v(trim_done)=0.9 rise=1
meas tran reset_v find v(out) when v(trim_done)=0.9 rise=1
meas tran vth_hi find v(xwin.th_hi) at=79u
meas tran vth_lo find v(xwin.th_lo) at=79u
meas tran vref_v find v(vref) at=79u
meas tran down0 find v(out) at=85u
meas tran down1 find v(out) at=95u
meas tran up0 find v(out) at=168u
meas tran up1 find v(out) at=178u
meas tran lo_us when v(cmp_lo)=0.9 rise=1 from=80u
meas tran trip_lo_v find v(out) when v(cmp_lo)=0.9 rise=1 from=80u
meas tran hi_us when v(cmp_hi)=0.9 rise=1 from=166u
meas tran trip_hi_v find v(out) when v(cmp_hi)=0.9 rise=1 from=166u
.endc
.end
