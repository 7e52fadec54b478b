Radmote comparator cost bench
.include cells/radmote_window.spice

.param rsrc=20k
.param csrc=1p
.param walk=0.25m

* Supplies and reference
Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd 2
Vwin vdd vdd_win 0
Vrefs vref_src 0 {vref}
Rref vref_src vref 100

* Clock, rising at k+0.5 us and falling at k+1 us
Vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
Rclk clk_src clk 100

* Input walk
* Two stretches of 40 cycles, from -20 to -10 mV and from +10 to +20 mV around vref,
* span the thresholds of every corner. Rsrc and Csrc stand in for the integrator's output
* on the time scale of a latch decision.
Vin in_src 0 pwl(0 {vref-20m} 4u {vref-20m} 44u {vref-20m+40*walk} 46u {vref+10m}
+ 48u {vref+10m} 88u {vref+10m+40*walk} 90u {vref+10m+40*walk})
Rsrc in_src out {rsrc}
Csrc out 0 {csrc}

* Blocks
Xbias vdd 0 ib_ota ib_cmp_hi ib_cmp_lo ib_th bias_ok radmote_bias
Xota_load ib_ota ib_ota vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xwin vdd_win 0 vref out clk sel_trim th4 th3 th2 th1 th0 tl4 tl3 tl2 tl1 tl0
+ ib_cmp_hi ib_cmp_lo ib_th cmp_hi cmp_lo radmote_window
Cq_hi cmp_hi 0 10f
Cq_lo cmp_lo 0 10f

* Trim codes at mid-scale, comparators on their thresholds
Vsel sel_trim 0 0
Vt4 th4 0 {vdd}
Vt3 th3 0 0
Vt2 th2 0 0
Vt1 th1 0 0
Vt0 th0 0 0
Vl4 tl4 0 {vdd}
Vl3 tl3 0 0
Vl2 tl2 0 0
Vl1 tl1 0 0
Vl0 tl0 0 0

.options reltol=1e-4 method=trap xtrtol=7
.control
save clk out xwin.th_hi xwin.th_lo cmp_hi cmp_lo i(vwin)
+ xwin.xhi.setb xwin.xhi.resetb xwin.xlo.setb xwin.xlo.resetb
* Cost counted from 4 us, after the bias has settled
stop when time = 4u
tran 10n 90u 0 200n
echo "cost_from = 4e-6"
rusage all
resume
echo "cost_to = 9e-5"
rusage all
set wr_vecnames
set wr_singlescale
wrdata cmpcost.txt clk out xwin.th_hi xwin.th_lo cmp_hi cmp_lo i(vwin) xwin.xhi.setb xwin.xhi.resetb
+ xwin.xlo.setb xwin.xlo.resetb
.endc
.end
