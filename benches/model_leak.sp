Radmote leakage of the integrating core for the channel model
* The core alone with its bias, electrode, idle packet driver and levels and the window's
* input load, released from reset at zero input. Leakage is Cint (from the packet deck)
* times the output's slope.
.include benches/window_load.inc
.include benches/packet_codes.inc
.include benches/packet_code_pins.inc

Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd 2
Vrefs vref_src 0 {vref}
Rref vref_src vref 100

Iin 0 elec 0
Celec elec 0 2p
Relec elec inm 50

* Reset released at 2 us, clock held low, no packet requests
Vrst rst_src 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
Rrst rst_src rst 1k
Vclk clk_src 0 0
Rclk clk_src clk 100
Vidle idle_src 0 0
Ridle idle_src idle 1k

Xbias vdd 0 ib_ota ib_cmp_hi ib_cmp_lo ib_th bias_ok radmote_bias
Xcore vdd 0 vref inm out out rst pkt pre bot_a bot_b ib_ota radmote_core
Xdrv vdd 0 vref lo_p lo_n clk idle idle idle pkt pre bot_a bot_b radmote_pktdrv
Xref vdd 0 vref cp5 cp4 cp3 cp2 cp1 cp0 cn5 cn4 cn3 cn2 cn1 cn0 lo_p lo_n radmote_pktref
Xcodes cp5 cp4 cp3 cp2 cp1 cp0 cn5 cn4 cn3 cn2 cn1 cn0 0 radmote_code_pins cp1={code_p} cn1={code_n}
Xload vdd 0 vref out ib_cmp_hi ib_cmp_lo ib_th radmote_window_load

* At reltol 1e-4 the output jumped by 1.4 uV between long steps, more than the whole
* drift. The circuit is static after the release, so a tight reltol costs little.
.options reltol=1e-7 vntol=1e-10 abstol=1e-15 method=trap
.control
save v(out)
tran 10n 1.1m 0 5u
meas tran level0 find v(out) at=100u
let dout = v(out) - level0
meas tran drift0 avg dout from=100u to=110u
meas tran drift1 avg dout from=1.09m to=1.1m
let drift_v = drift1 - drift0
echo "drift_v = $&drift_v"
echo "drift_s = 0.99e-3"
rusage all
.endc
.end
