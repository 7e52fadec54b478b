Radmote packet-size trim on the whole channel
* From a 10 us supply ramp through the comparator trim, then a packet trim at +4 nA and
* one at -4 nA, the logic choosing both codes. The ptrim_channel command bench runs the
* short packet deck at the codes it reads here.
.param iref=4n
.include cells/radmote_window.spice
.include cells/radmote_afe.spice
.include benches/radmote_logic.inc
.include benches/packet_codes.inc
.include benches/packet_code_pins.inc

* Supplies and reference
Vsup vdd_src 0 pwl(0 0 10u {vdd})
Rsup vdd_src vdd 2
Vrefs vref_src 0 {vref}
Rref vref_src vref 100

* Clock, rising at k+0.5 us and falling at k+1 us
Vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
Rclk clk_src clk 100

* Reference current through the electrode
* +iref from 61 us and -iref from 907 us. Each request comes 10 cycles after its current,
* and a trim keeps ptrim_busy high for 834 cycles, so each sign ends 2 cycles before the
* next change.
Iin 0 elec pwl(0 0 61u 0 61.1u {iref} 907u {iref} 907.1u {-iref})
Celec elec 0 2p
Relec elec inm 50

* Channel
Xafe vdd 0 vref inm out clk integ_rst sel_trim th4 th3 th2 th1 th0 tl4 tl3 tl2 tl1 tl0
+ pkt_p pkt_n pkt_2 pp5 pp4 pp3 pp2 pp1 pp0 pn5 pn4 pn3 pn2 pn1 pn0 cmp_hi cmp_lo bias_ok radmote_afe
Xlogic vdd 0 clk rst_n bias_ok cmp_hi cmp_lo acq trim_req ptrim_req
+ pi5 pi4 pi3 pi2 pi1 pi0 ni5 ni4 ni3 ni2 ni1 ni0 integ_rst sel_trim
+ th4 th3 th2 th1 th0 tl4 tl3 tl2 tl1 tl0 pkt_p pkt_n pkt_2
+ pp5 pp4 pp3 pp2 pp1 pp0 pn5 pn4 pn3 pn2 pn1 pn0 ptrim_busy ptrim_ok
+ c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ count_valid trim_done ovr radmote_logic

* Packet codes loaded at reset
Vpi5 pi5 0 {vdd*code_bit(code_p,32)}
Vpi4 pi4 0 {vdd*code_bit(code_p,16)}
Vpi3 pi3 0 {vdd*code_bit(code_p,8)}
Vpi2 pi2 0 {vdd*code_bit(code_p,4)}
Vpi1 pi1 0 {vdd*code_bit(code_p,2)}
Vpi0 pi0 0 {vdd*code_bit(code_p,1)}
Vni5 ni5 0 {vdd*code_bit(code_n,32)}
Vni4 ni4 0 {vdd*code_bit(code_n,16)}
Vni3 ni3 0 {vdd*code_bit(code_n,8)}
Vni2 ni2 0 {vdd*code_bit(code_n,4)}
Vni1 ni1 0 {vdd*code_bit(code_n,2)}
Vni0 ni0 0 {vdd*code_bit(code_n,1)}

* Logic controls; the requests change a quarter cycle before the falling edge, as acq does
Vrstn rst_n 0 pwl(0 0 2.25u 0 2.252u {vdd})
Vreq trim_req 0 0
Vacq acq 0 0
Vpreq ptrim_req 0 pwl(0 0 70.75u 0 70.752u {vdd} 74.75u {vdd} 74.752u 0
+ 916.75u 0 916.752u {vdd} 920.75u {vdd} 920.752u 0)

.options reltol=1e-4 method=trap xtrtol=7 klu
.control
save v(out) v(vdd) v(trim_done) v(ptrim_busy) v(ptrim_ok) v(pkt_p) v(pkt_n) v(pkt_2)
+ v(pp5) v(pp4) v(pp3) v(pp2) v(pp1) v(pp0) v(pn5) v(pn4) v(pn3) v(pn2) v(pn1) v(pn0)
tran 10n 1754u 0 200n
meas tran vdd_v find v(vdd) at=60u
meas tran trim_done_s when v(trim_done)=0.9 rise=1

* Each packet trim: its start, its end, ptrim_ok and both codes after it
meas tran busy1_s when v(ptrim_busy)=0.9 rise=1
meas tran idle1_s when v(ptrim_busy)=0.9 fall=1
meas tran busy2_s when v(ptrim_busy)=0.9 rise=2
meas tran idle2_s when v(ptrim_busy)=0.9 fall=2
meas tran ok1 find v(ptrim_ok) at=906.5u
meas tran ok2 find v(ptrim_ok) at=1753.5u
meas tran first_p5 find v(pp5) at=906.5u
meas tran first_p4 find v(pp4) at=906.5u
meas tran first_p3 find v(pp3) at=906.5u
meas tran first_p2 find v(pp2) at=906.5u
meas tran first_p1 find v(pp1) at=906.5u
meas tran first_p0 find v(pp0) at=906.5u
meas tran first_n5 find v(pn5) at=906.5u
meas tran first_n4 find v(pn4) at=906.5u
meas tran first_n3 find v(pn3) at=906.5u
meas tran first_n2 find v(pn2) at=906.5u
meas tran first_n1 find v(pn1) at=906.5u
meas tran first_n0 find v(pn0) at=906.5u
meas tran final_p5 find v(pp5) at=1753.5u
meas tran final_p4 find v(pp4) at=1753.5u
meas tran final_p3 find v(pp3) at=1753.5u
meas tran final_p2 find v(pp2) at=1753.5u
meas tran final_p1 find v(pp1) at=1753.5u
meas tran final_p0 find v(pp0) at=1753.5u
meas tran final_n5 find v(pn5) at=1753.5u
meas tran final_n4 find v(pn4) at=1753.5u
meas tran final_n3 find v(pn3) at=1753.5u
meas tran final_n2 find v(pn2) at=1753.5u
meas tran final_n1 find v(pn1) at=1753.5u
meas tran final_n0 find v(pn0) at=1753.5u

* Packet requests in each trim, each held for one whole cycle
meas tran removing1 integ v(pkt_n) from=61u to=906.5u
meas tran adding1 integ v(pkt_p) from=61u to=906.5u
meas tran removing2 integ v(pkt_n) from=906.5u to=1753.5u
meas tran adding2 integ v(pkt_p) from=906.5u to=1753.5u
meas tran doubles integ v(pkt_2) from=61u to=1753.5u
rusage all
.endc
.end
