* Radmote analog front end (parent of every analog block)
.subckt radmote_afe vdd vss vref inm out clk integ_rst sel_trim
+ th4 th3 th2 th1 th0 tl4 tl3 tl2 tl1 tl0 pkt_p pkt_n pkt_2
+ pp5 pp4 pp3 pp2 pp1 pp0 pn5 pn4 pn3 pn2 pn1 pn0 cmp_hi cmp_lo bias_ok

Xbias vdd vss ib_ota ib_cmp_hi ib_cmp_lo ib_th bias_ok radmote_bias
Xcore vdd vss vref inm out out integ_rst pkt pre bot_a bot_b ib_ota radmote_core
Xref vdd vss vref pp5 pp4 pp3 pp2 pp1 pp0 pn5 pn4 pn3 pn2 pn1 pn0 lo_p lo_n radmote_pktref
Xdrv vdd vss vref lo_p lo_n clk pkt_p pkt_n pkt_2 pkt pre bot_a bot_b radmote_pktdrv
Xwin vdd vss vref out clk sel_trim th4 th3 th2 th1 th0 tl4 tl3 tl2 tl1 tl0
+ ib_cmp_hi ib_cmp_lo ib_th cmp_hi cmp_lo radmote_window

* Wire estimates
Cw_clk clk vss 20f
Cw_ib_ota ib_ota vss 5f
Cw_ib_hi ib_cmp_hi vss 5f
Cw_ib_lo ib_cmp_lo vss 5f
Cw_ib_th ib_th vss 5f

.ends radmote_afe
