* radmote_ctrl in Icarus through d_cosim, with its bridges
* Outputs reach the analog blocks through 1 kOhm, about a small standard cell's
* drive, and the count and flags come back as analog levels for the .control scripts.
.subckt radmote_logic vdd vss clk rst_n bias_ok cmp_hi cmp_lo acq trim_req
+ ptrim_req pi5 pi4 pi3 pi2 pi1 pi0 ni5 ni4 ni3 ni2 ni1 ni0
+ integ_rst sel_trim th4 th3 th2 th1 th0 tl4 tl3 tl2 tl1 tl0 pkt_p pkt_n pkt_2
+ pp5 pp4 pp3 pp2 pp1 pp0 pn5 pn4 pn3 pn2 pn1 pn0 ptrim_busy ptrim_ok
+ c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ count_valid trim_done ovr

.model radmote_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl.vvp"]
* One threshold at half the supply: a band between two thresholds hands the logic an
* unknown, which would pass for a high bias_ok during the supply ramp.
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

Ain [clk rst_n bias_ok cmp_hi cmp_lo acq trim_req ptrim_req pi5 pi4 pi3 pi2 pi1 pi0 ni5 ni4 ni3 ni2 ni1 ni0]
+ [dclk drst dbias dhi dlo dacq dreq dpreq dpi5 dpi4 dpi3 dpi2 dpi1 dpi0 dni5 dni4 dni3 dni2 dni1 dni0] logic_in

* Verilog ports in order: control (18 bits), count (20), ptrim (14)
Actrl [dclk drst dbias dhi dlo dacq dreq dpreq dpi5 dpi4 dpi3 dpi2 dpi1 dpi0 dni5 dni4 dni3 dni2 dni1 dni0]
+ [drst_i dsel dth4 dth3 dth2 dth1 dth0 dtl4 dtl3 dtl2 dtl1 dtl0 dpp dpn dp2 dcv dtd dov
+ dc19 dc18 dc17 dc16 dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+ dpp5 dpp4 dpp3 dpp2 dpp1 dpp0 dpn5 dpn4 dpn3 dpn2 dpn1 dpn0 dbusy dok]
+ radmote_ctrl_vvp
Aout [drst_i dsel dth4 dth3 dth2 dth1 dth0 dtl4 dtl3 dtl2 dtl1 dtl0 dpp dpn dp2
+ dpp5 dpp4 dpp3 dpp2 dpp1 dpp0 dpn5 dpn4 dpn3 dpn2 dpn1 dpn0]
+ [rst_d sel_d th4_d th3_d th2_d th1_d th0_d tl4_d tl3_d tl2_d tl1_d tl0_d pp_d pn_d p2_d
+ pp5_d pp4_d pp3_d pp2_d pp1_d pp0_d pn5_d pn4_d pn3_d pn2_d pn1_d pn0_d] logic_out
Acount [dc19 dc18 dc17 dc16 dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dcv dtd dov
+ dbusy dok]
+ [c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 count_valid trim_done ovr
+ ptrim_busy ptrim_ok] logic_out

* Output drive
Rrst rst_d integ_rst 1k
Rsel sel_d sel_trim 1k
Rth4 th4_d th4 1k
Rth3 th3_d th3 1k
Rth2 th2_d th2 1k
Rth1 th1_d th1 1k
Rth0 th0_d th0 1k
Rtl4 tl4_d tl4 1k
Rtl3 tl3_d tl3 1k
Rtl2 tl2_d tl2 1k
Rtl1 tl1_d tl1 1k
Rtl0 tl0_d tl0 1k
Rpp pp_d pkt_p 1k
Rpn pn_d pkt_n 1k
Rp2 p2_d pkt_2 1k
Rpp5 pp5_d pp5 1k
Rpp4 pp4_d pp4 1k
Rpp3 pp3_d pp3 1k
Rpp2 pp2_d pp2 1k
Rpp1 pp1_d pp1 1k
Rpp0 pp0_d pp0 1k
Rpn5 pn5_d pn5 1k
Rpn4 pn4_d pn4 1k
Rpn3 pn3_d pn3 1k
Rpn2 pn2_d pn2 1k
Rpn1 pn1_d pn1 1k
Rpn0 pn0_d pn0 1k

.ends radmote_logic
