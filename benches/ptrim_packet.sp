Radmote packet charge at chosen packet-size codes
* The core closed around its own OTA, with its packet driver and levels and the real
* window on out. Each segment is an idle cycle, a -Q packet, an idle cycle and a +Q
* packet, at its own pair of codes. A 100 pA step for Cint may come first.
.include cells/radmote_window.spice
.include benches/packet_code_pins.inc

* Codes of each segment, segments run, and the Cint step (1) or none (0)
.param code_p1=0
.param code_n1=0
.param code_p2=32
.param code_n2=32
.param code_p3=63
.param code_n3=63
.param segments=3
.param cint_step=1

* The packets start after the step, or at once
.param start={cint_step*21e-6}
.param tstop={start+segments*4e-6}
.csparam segments={segments}
.csparam cint_step={cint_step}
.csparam start={start}
.csparam tstop={tstop}

* Supplies and reference
Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd 2
Vrefs vref_src 0 {vref}
Rref vref_src vref 100

* Clock, held low through the step, then rising at start+k+0.5 us and falling at start+k+1 us
Vclk clk_src 0 pulse(0 {vdd} {start+0.5u} 2n 2n 0.498u 1u {4*segments})
Rclk clk_src clk 100

* The window's clock is held low, so its latches never run and it loads out as in the channel
Vwclk wclk_src 0 0
Rwclk wclk_src wclk 100

* Electrode, with the Cint step from 9 to 20 us
Iin 0 elec pwl(0 0 9u 0 9.05u {100p*cint_step} 20u {100p*cint_step} 20.05u 0)
Celec elec 0 2p
Relec elec inm 50

* Blocks
Xbias vdd 0 ib_ota ib_cmp_hi ib_cmp_lo ib_th bias_ok radmote_bias
Xcore vdd 0 vref inm out out rst pkt pre bot_a bot_b ib_ota radmote_core
Xdrv vdd 0 vref lo_p lo_n clk pkt_p pkt_n pkt_2 pkt pre bot_a bot_b radmote_pktdrv
Xref vdd 0 vref cp5 cp4 cp3 cp2 cp1 cp0 cn5 cn4 cn3 cn2 cn1 cn0 lo_p lo_n radmote_pktref
Xwin vdd 0 vref out wclk sel_trim th4 th3 th2 th1 th0 tl4 tl3 tl2 tl1 tl0
+ ib_cmp_hi ib_cmp_lo ib_th cmp_hi cmp_lo radmote_window

* Window controls, both trim codes at 16
Vsel sel_src 0 0
Rsel sel_src sel_trim 1k
Vcode_one code_one 0 {vdd}
Vcode_zero code_zero 0 0
Rth4 code_one th4 1k
Rth3 code_zero th3 1k
Rth2 code_zero th2 1k
Rth1 code_zero th1 1k
Rth0 code_zero th0 1k
Rtl4 code_one tl4 1k
Rtl3 code_zero tl3 1k
Rtl2 code_zero tl2 1k
Rtl1 code_zero tl1 1k
Rtl0 code_zero tl0 1k

* Packet-size codes, stepping 3 ns after the falling edge that starts segments 2 and 3
Xcodes cp5 cp4 cp3 cp2 cp1 cp0 cn5 cn4 cn3 cn2 cn1 cn0 0 radmote_code_pins
+ cp1={code_p1} cn1={code_n1} cp2={code_p2} cn2={code_n2} cp3={code_p3} cn3={code_n3}
+ t2={start+4.003u} t3={start+8.003u}

* Reset, released at 0.25 us
Vrst rst_src 0 pwl(0 {vdd} 0.25u {vdd} 0.252u 0)
Rrst rst_src rst 1k

* Packet requests, changing 3 ns after the falling edge as the logic's outputs do
* -Q in cycles 1, 5 and 9 and +Q in cycles 3, 7 and 11 of the packets, each after an idle cycle
Vpn pn_src 0 pwl(0 0 {start+1.003u} 0 {start+1.005u} {vdd} {start+2.003u} {vdd} {start+2.005u} 0
+ {start+5.003u} 0 {start+5.005u} {vdd} {start+6.003u} {vdd} {start+6.005u} 0
+ {start+9.003u} 0 {start+9.005u} {vdd} {start+10.003u} {vdd} {start+10.005u} 0)
Rpn pn_src pkt_n 1k
Vpp pp_src 0 pwl(0 0 {start+3.003u} 0 {start+3.005u} {vdd} {start+4.003u} {vdd} {start+4.005u} 0
+ {start+7.003u} 0 {start+7.005u} {vdd} {start+8.003u} {vdd} {start+8.005u} 0
+ {start+11.003u} 0 {start+11.005u} {vdd} {start+12.003u} {vdd} {start+12.005u} 0)
Rpp pp_src pkt_p 1k
Vp2 p2_src 0 0
Rp2 p2_src pkt_2 1k

* reltol 2e-5 as in the packet deck, where 1e-4 moved a packet's charge by up to 3 %
* with the time steps of the cycles before it
.options reltol=2e-5 method=trap klu
.control
save v(out) v(vref) v(bot_a) v(lo_p) v(lo_n) v(xcore.pkt_on)
tran 10n $&tstop 0 200n

* Cint from the 100 pA step, less the drift before it. The output still settles from
* the reset for about 3 us, so the drift is taken from 4.95 us.
if cint_step > 0
  meas tran drift0 find v(out) at=4.95u
  meas tran drift1 find v(out) at=8.95u
  meas tran ramp0 find v(out) at=9.95u
  meas tran ramp1 find v(out) at=19.95u
end

* Output after each cycle of the packets, and the levels of each segment's packets:
* the -Q plate 1 ns before the edge that opens the switch, the +Q plate 1 ns before the
* edge that starts its cycle, and both taps at the end of the idle cycle between them
let at = start + 0.95e-6
meas tran vref_level find v(vref) at=$&at
meas tran level0 find v(out) at=$&at
let at = start + 1.95e-6
meas tran level1 find v(out) at=$&at
let at = start + 2.95e-6
meas tran level2 find v(out) at=$&at
meas tran rest_n1 find v(lo_n) at=$&at
meas tran rest_p1 find v(lo_p) at=$&at
let at = start + 3.95e-6
meas tran level3 find v(out) at=$&at
let at = start + 1.499e-6
meas tran open_minus1 find v(bot_a) at=$&at
let at = start + 2.999e-6
meas tran start_plus1 find v(bot_a) at=$&at

if segments > 1
  let at = start + 4.95e-6
  meas tran level4 find v(out) at=$&at
  let at = start + 5.95e-6
  meas tran level5 find v(out) at=$&at
  let at = start + 6.95e-6
  meas tran level6 find v(out) at=$&at
  meas tran rest_n2 find v(lo_n) at=$&at
  meas tran rest_p2 find v(lo_p) at=$&at
  let at = start + 7.95e-6
  meas tran level7 find v(out) at=$&at
  let at = start + 5.499e-6
  meas tran open_minus2 find v(bot_a) at=$&at
  let at = start + 6.999e-6
  meas tran start_plus2 find v(bot_a) at=$&at
end

if segments > 2
  let at = start + 8.95e-6
  meas tran level8 find v(out) at=$&at
  let at = start + 9.95e-6
  meas tran level9 find v(out) at=$&at
  let at = start + 10.95e-6
  meas tran level10 find v(out) at=$&at
  meas tran rest_n3 find v(lo_n) at=$&at
  meas tran rest_p3 find v(lo_p) at=$&at
  let at = start + 11.95e-6
  meas tran level11 find v(out) at=$&at
  let at = start + 9.499e-6
  meas tran open_minus3 find v(bot_a) at=$&at
  let at = start + 10.999e-6
  meas tran start_plus3 find v(bot_a) at=$&at
end
rusage all
.endc
.end
