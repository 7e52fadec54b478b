Radmote leakage bench
* The whole channel at zero input after the trim. Leakage is Cint times the output
* slope, and a 100 pA step later in the same run gives Cint.
.param itest=0
.include cells/radmote_window.spice
.include cells/radmote_afe.spice
.include benches/radmote_logic.inc

* Supplies and reference
Vsup vdd_src 0 pwl(0 0 10u {vdd})
Rsup vdd_src vdd 2
Vrefs vref_src 0 {vref}
Rref vref_src vref 100

* Clock, rising at k+0.5 us and falling at k+1 us
Vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
Rclk clk_src clk 100

* Electrode, with the Cint step from 77.5 us
Iin 0 elec pwl(0 0 77.5u 0 77.55u 100p)
Celec elec 0 2p
Relec elec inm 50

* Known current into the integrating node for the read-back check, zero in CI
Itest 0 inm {itest}
* itest in fA, for the post script
Vmon_itest itest_mon 0 {itest*1e15}
Rmon_itest itest_mon 0 1meg

Xafe vdd 0 vref inm out clk integ_rst sel_trim th4 th3 th2 th1 th0 tl4 tl3 tl2 tl1 tl0
+ pkt_p pkt_n pkt_2 cmp_hi cmp_lo bias_ok radmote_afe
Xlogic vdd 0 clk rst_n bias_ok cmp_hi cmp_lo acq trim_req
+ ptrim_req pi5 pi4 pi3 pi2 pi1 pi0 ni5 ni4 ni3 ni2 ni1 ni0 integ_rst sel_trim
+ th4 th3 th2 th1 th0 tl4 tl3 tl2 tl1 tl0 pkt_p pkt_n pkt_2
+ pp5 pp4 pp3 pp2 pp1 pp0 pn5 pn4 pn3 pn2 pn1 pn0 ptrim_busy ptrim_ok
+ c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ count_valid trim_done ovr radmote_logic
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
Vacq acq 0 0

* A tight vntol and abstol, so that the 0.2 uV drift of a 10 fA test current over the
* window reads back within 5 %
.options reltol=1e-4 vntol=1e-8 abstol=1e-15 method=trap xtrtol=7
.control
save v(out) v(trim_done) v(pkt_p) v(pkt_n) v(itest_mon)
tran 10n 87u 0 200n
meas tran trim_done_s when v(trim_done)=0.9 rise=1
meas tran itest_fa find v(itest_mon) at=70u

* Each level is the mean over one whole clock cycle, which cancels the kickback of the
* comparators. Levels are taken from the output less its level at 58 us, because a
* measure keeps only seven digits and a drift of 0.1 uV would vanish in 0.6 V.
meas tran level0 find v(out) at=58u
let dout = v(out) - level0
meas tran leak0 avg dout from=58u to=59u
meas tran leak1 avg dout from=76u to=77u
meas tran step0 avg dout from=79u to=80u
meas tran step1 avg dout from=86u to=87u
let drift_v = leak1 - leak0
let ramp_v = step1 - step0
print drift_v
print ramp_v

meas tran packets integ v(pkt_p) from=57u to=87u
meas tran packets_n integ v(pkt_n) from=57u to=87u
rusage all
.endc
.end
