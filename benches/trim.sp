Radmote trim bench
* Bias, thresholds, both comparators, the core with its OTA in reset as their source,
* and the logic. After the trim a bench-only servo takes the output quickly to just short
* of each intended trip level and then walks it across at 0.5 mV a cycle, first down
* across the low threshold and then back up across the high one.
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

* Electrode
Celec elec 0 2p
Relec elec inm 50

* Walk
* Each slow stretch starts walk_short before its intended trip, so that a residue of
* -3 mV registers at least a cycle and a half into it, and ends walk_past beyond,
* so that one of +3 mV registers before the end. walk_rate is in V/s.
.param walk_short=3.75m walk_past=4m walk_rate=500 walk_gain=4u walk_aim=0.25m input_ratio=2.2

* Settled output
* Fast moves leave charge on the 2.2 pF of electrode and OTA input, which reaches Cint
* only later and carried the output 2 to 4 mV past its target at tt. The walk steers on
* the level the output will settle to, out less input_ratio times the input's excursion,
* and filters it for 50 ns against the clock edges' kick.
Bsettle settle_in 0 V=v(out) - {input_ratio} * v(inm)
Rsettle settle_in settle 10k
Csettle settle 0 5p

* Walk targets
* The intended trip levels are the reset level plus each threshold, held when the
* integrator leaves reset. The hold tracks through 100k, which averages the kick out
* of the held level.
Btarget_lo target_lo_in 0 V=v(settle) + v(xwin.th_lo) - v(vref)
Btarget_hi target_hi_in 0 V=v(settle) + v(xwin.th_hi) - v(vref)
Shold_lo target_lo_in target_lo integ_rst 0 walk_hold
Shold_hi target_hi_in target_hi integ_rst 0 walk_hold
Chold_lo target_lo 0 10p
Chold_hi target_hi 0 10p
.model walk_hold sw vt={0.5*vdd} vh=0.1 ron=100k roff=1e13

* Distance from the start of each slow stretch, positive during the fast approach
Bgap_lo gap_lo 0 V=v(settle) - v(target_lo) - {walk_short}
Bgap_hi gap_hi 0 V=v(target_hi) - {walk_short} - v(settle)

* Slow ramps
Bramp_lo 0 ramp_lo I={walk_rate * 1n} * v(slow_lo)
Bramp_hi 0 ramp_hi I={walk_rate * 1n} * v(slow_hi)
Cramp_lo ramp_lo 0 1n
Cramp_hi ramp_hi 0 1n
Rramp_lo ramp_lo 0 1e15
Rramp_hi ramp_hi 0 1e15

* Walk current
* Positive current into the electrode takes the output down. The output follows its
* target with a time constant of Cint over walk_gain (250 ns at 1 pF). The target lies
* walk_aim past the start of the slow stretch, so that the fast approach reaches it in
* about a cycle, and from there it moves at walk_rate whatever the corner's Cint.
Bwalk 0 elec I={walk_gain} * (v(walk_lo) * (v(gap_lo) + {walk_aim} + v(ramp_lo))
+ - v(walk_hi) * (v(gap_hi) + {walk_aim} + v(ramp_hi)))

* Walk sequence
* Down from trim_done until pkt_n, then up until pkt_p. A stretch also ends walk_past
* beyond its intended trip, and never before its slow part has begun.
.model walk_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model walk_fast adc_bridge in_low=0 in_high=0
.model walk_inside adc_bridge in_low={-walk_short - walk_past} in_high={-walk_short - walk_past}
.model walk_and d_and
.model walk_or d_or
.model walk_latch d_srlatch ic=0
.model walk_one d_pullup
.model walk_zero d_pulldown
.model walk_out dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
Awalk_logic [trim_done pkt_n pkt_p] [wdone wpn wpp] walk_logic
Awalk_fast [gap_lo gap_hi] [wfast_lo wfast_hi] walk_fast
Awalk_inside [gap_lo gap_hi] [winside_lo winside_hi] walk_inside
Awalk_one wone walk_one
Awalk_zero wzero walk_zero
Aend_lo [wpn ~winside_lo] wpast_lo walk_or
Aset_lo [wdone ~wfast_lo wpast_lo] wset_lo walk_and
Alatch_lo wset_lo wzero wone null null wend_lo null walk_latch
Aend_hi [wpp ~winside_hi] wpast_hi walk_or
Aset_hi [wend_lo ~wfast_hi wpast_hi] wset_hi walk_and
Alatch_hi wset_hi wzero wone null null wend_hi null walk_latch
Arun_lo [wdone ~wend_lo] wrun_lo walk_and
Arun_hi [wend_lo ~wend_hi] wrun_hi walk_and
Aslow_lo [wrun_lo ~wfast_lo] wslow_lo walk_and
Aslow_hi [wrun_hi ~wfast_hi] wslow_hi walk_and
Awalk_out [wrun_lo wrun_hi wslow_lo wslow_hi wend_lo wend_hi]
+ [walk_lo walk_hi slow_lo slow_hi end_lo end_hi] walk_out

* Blocks
Xbias vdd 0 ib_ota_m ib_cmp_hi ib_cmp_lo ib_th bias_ok radmote_bias
Vib_ota ib_ota_m ib_ota 0
Xcore vdd 0 vref inm out out integ_rst pkt pre bot_a bot_b ib_ota radmote_core
Xwin vdd 0 vref out clk sel_trim th4 th3 th2 th1 th0 tl4 tl3 tl2 tl1 tl0
+ ib_cmp_hi ib_cmp_lo ib_th cmp_hi cmp_lo radmote_window
Xlogic vdd 0 clk rst_n bias_ok cmp_hi cmp_lo acq trim_req
+ ptrim_req pi5 pi4 pi3 pi2 pi1 pi0 ni5 ni4 ni3 ni2 ni1 ni0 integ_rst sel_trim
+ th4 th3 th2 th1 th0 tl4 tl3 tl2 tl1 tl0 pkt_p pkt_n pkt_2
+ pp5 pp4 pp3 pp2 pp1 pp0 pn5 pn4 pn3 pn2 pn1 pn0 ptrim_busy ptrim_ok
+ c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ count_valid trim_done ovr radmote_logic

* No packets in this bench: the packet switch stays open, the top plate precharged, and
* the logic's packet requests go nowhere
Vpkt pkt_s 0 0
Rpkt pkt_s pkt 1k
Vpre pre_s 0 {vdd}
Rpre pre_s pre 1k
Vbota bot_a 0 0
Vbotb bot_b 0 0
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

* XSPICE parts cut trtol to 1, which doubles the time points for no gain here. Keep these
* tolerances: at xtrtol=20 one time step crossed a latch's regeneration and flipped a
* decision, and reltol=3e-4 moved a trip by 1.2 mV. KLU gave the same trips at tt, and
* it cut the time of a conv deck by a quarter at the same iterations.
.options reltol=1e-4 method=trap xtrtol=7 klu
.control
save v(out) v(vref) v(xwin.th_hi) v(xwin.th_lo) v(pkt_p) v(pkt_n) v(trim_done) i(vib_ota) v(gap_lo) v(gap_hi) v(end_lo) v(end_hi)

* The run ends with the walk. The stop time only bounds a walk that finds no trip
* at a late trim.
stop when v(end_hi) > 0.9
tran 10n 100u 0 200n
meas tran trim_done_s when v(trim_done)=0.9 rise=1
meas tran reset_v find v(out) when v(trim_done)=0.9 rise=1

* Bias and thresholds a quarter cycle before trim_done, away from the clock edges,
* because a walk that trips early can stop the run a few cycles later
let quiet_s = trim_done_s - 0.25u
meas tran ib_final find i(vib_ota) at=$&quiet_s
let ib95 = 0.95 * ib_final
meas tran bias_95_s when i(vib_ota)=$&ib95 cross=1
meas tran vth_hi find v(xwin.th_hi) at=$&quiet_s
meas tran vth_lo find v(xwin.th_lo) at=$&quiet_s
meas tran vref_v find v(vref) at=$&quiet_s

* Slow stretches
* The slope is taken from one cycle into each stretch, after the approach has settled.
meas tran slow_lo_s when v(gap_lo)=0 fall=1 from=$&trim_done_s
let ref_lo_s = slow_lo_s + 1u
print ref_lo_s
meas tran ref_lo_v find v(out) at=$&ref_lo_s
meas tran end_lo_s when v(end_lo)=0.5 rise=1
meas tran slow_hi_s when v(gap_hi)=0 fall=1 from=$&end_lo_s
let ref_hi_s = slow_hi_s + 1u
print ref_hi_s
meas tran ref_hi_v find v(out) at=$&ref_hi_s
meas tran end_hi_s when v(end_hi)=0.5 rise=1

* Trips as the logic registers them, by the packet request it makes at the falling edge.
* The comparator outputs themselves can glitch for a few ns while the latch decides, and
* the logic never samples them then.
meas tran lo_s when v(pkt_n)=0.9 rise=1
meas tran trip_lo_v find v(out) when v(pkt_n)=0.9 rise=1
meas tran hi_s when v(pkt_p)=0.9 rise=1
meas tran trip_hi_v find v(out) when v(pkt_p)=0.9 rise=1

rusage all
.endc
.end
