* Radmote window comparator (parent of the thresholds and both comparators)
.subckt radmote_window vdd vss vref out clk sel_trim th4 th3 th2 th1 th0 tl4 tl3 tl2 tl1 tl0
+ ib_cmp_hi ib_cmp_lo ib_th cmp_hi cmp_lo

Xth vdd vss vref th_hi th_lo ib_th radmote_threshold
Xhi vdd vss vref out th_hi sel_trim clk th4 th3 th2 th1 th0 cmp_hi ib_cmp_hi radmote_comparator
Xlo vdd vss vref out th_lo sel_trim clk tl4 tl3 tl2 tl1 tl0 q_lo ib_cmp_lo radmote_comparator

* The low comparator answers "above"; the logic wants "below"
XMn cmp_lo q_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp cmp_lo q_lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Wire estimates
Cw_th_hi th_hi vss 5f
Cw_th_lo th_lo vss 5f
Cw_out out vss 10f

.ends radmote_window
