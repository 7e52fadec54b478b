Radmote leakage bench
* The whole channel at zero input after the trim. Leakage is Cint times the output
* slope, and a 100 pA step later in the same run gives Cint.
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

* Electrode, with the Cint step from 165 us
Iin 0 elec pwl(0 0 165u 0 165.05u 100p 212.05u 100p 212.1u 0)
Celec elec 0 2p
Relec elec inm 50

Xafe vdd 0 vref inm out clk integ_rst sel_trim th4 th3 th2 th1 th0 tl4 tl3 tl2 tl1 tl0
+ pkt_p pkt_n pkt_2 cmp_hi cmp_lo bias_ok radmote_afe
Xlogic vdd 0 clk rst_n bias_ok cmp_hi cmp_lo acq trim_req integ_rst sel_trim
+ th4 th3 th2 th1 th0 tl4 tl3 tl2 tl1 tl0 pkt_p pkt_n pkt_2
+ c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ count_valid trim_done ovr radmote_logic
Vrstn rst_n 0 pwl(0 0 2.25u 0 2.252u {vdd})
Vreq trim_req 0 0
Vacq acq 0 0

* A tight vntol, so that 10 uV of drift over 100 us is resolved. At fast_hot, reltol 1e-4
* and 1e-5 gave the same Cint to 0.1 % and drifts below 0.1 uV.
.options reltol=1e-4 vntol=1e-8 abstol=1e-15 method=gear xtrtol=7
.control
save v(out) v(trim_done) v(pkt_p) v(pkt_n)
tran 10n 216u 0 200n
meas tran trim_done_s when v(trim_done)=0.9 rise=1
meas tran leak0 find v(out) at=62.4u
meas tran leak1 find v(out) at=162.4u
meas tran step0 find v(out) at=170.4u
meas tran step1 find v(out) at=210.4u
meas tran packets integ v(pkt_p) from=60u to=214u
meas tran packets_n integ v(pkt_n) from=60u to=214u
rusage all
.endc
.end
