* radmote_bias: beta-multiplier reference, output mirrors and bias_ok
.subckt radmote_bias vdd vss ib_ota ib_cmp_hi ib_cmp_lo ib_th bias_ok

* beta multiplier
* All NMOS on ng run in weak inversion, so the core current is n*kT/q*ln(4)/R,
* about 0.5 uA at tt. Every PMOS on pg is the same w=8 l=16 unit, because lvt
* devices of other widths do not mirror in proportion. Each unit is its own
* instance so that mismatch averages.
xpaa pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for headroom at 1.45 V, large for matching
xpab pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpac pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpad pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpba ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ equal to xpa
xpbb ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpbc ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpbd ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ W/L 20 keeps 0.5 uA in weak inversion
xm2 pg ng ns vss sky130_fd_pr__nfet_01v8 w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ 4x xm1, about 50 mV across xr
xr ns vss vss sky130_fd_pr__res_high_po w=0.35 l=105 $ 105 kohm sets 0.5 uA at tt

* start-up
* The leaker keeps about 35 nA (1.8 V) flowing into xsense after start-up. Its
* gate sits on ng so that it is fully on in the zero-current state.
xleak1 lk1 ng vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 4x l=20 in series keeps the leak small
xleak2 lk2 ng lk1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xleak3 lk3 ng lk2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xleak4 st ng lk3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsense st ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.125 uA, several times the leak
xkick pg st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull on pg, off once st is low

* output mirrors
xota ib_ota ng vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 2x xm1 for 1.0 uA
xchi ib_cmp_hi ng vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 2x xm1 for 1.0 uA
xclo ib_cmp_lo ng vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 2x xm1 for 1.0 uA
xth ib_th ng vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 1x xm1 for 0.5 uA
cw_ota ib_ota vss 5f
cw_chi ib_cmp_hi vss 5f
cw_clo ib_cmp_lo vss 5f
cw_th ib_th vss 5f

* current-good detector
* A degenerated copy of xm2 sinks less than xpg sources once the core current is
* above about 60% of its own nominal value, so cg rises. The ratio holds over
* corners because it rests on the same ln(W) and resistor ratios as the core.
xmd cg ng nd vss sky130_fd_pr__nfet_01v8 w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 3x xm1 with 2R sets the 60% point
xrd1 nd nd2 vss sky130_fd_pr__res_high_po w=0.35 l=105 $ same unit as xr
xrd2 nd2 vss vss sky130_fd_pr__res_high_po w=0.35 l=105 $ same unit as xr
xpga cg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.375 uA pull-up
xpgb cg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpgc cg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* supply reference
* The PNP base-emitter voltage plus the PTAT drop on xr2 gives about 1.25 V with
* a flat temperature curve.
xpra vr pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.5 uA, matched to xpa because it sets the PTAT part of vr
xprb vr pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xprc vr pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xprd vr pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr2 vr ve vss sky130_fd_pr__res_high_po w=0.35 l=1127 $ 10.7x xr, tuned for zero slope 0 to 70 C
xq vss vss ve sky130_fd_pr__pnp_05v5_W0p68L0p68

* supply divider
* xhys shorts xrh while the supply is good, which lowers the falling trip by about 30 mV.
xrh vdd dh vss sky130_fd_pr__res_high_po w=0.35 l=20 $ hysteresis step
xrt dh dv vss sky130_fd_pr__res_high_po w=0.35 l=437 $ ratio sets the trip near 1.52 V
xrb dv vss vss sky130_fd_pr__res_high_po w=0.35 l=1943 $ 2.4 Mohm in all, 0.75 uA at 1.8 V
xhys dh sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small switch, its resistance is part of the step

* supply comparator
* The left drain goes straight to vdd, so the pair keeps its headroom at 1.45 V.
xct ct ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.25 uA tail
xin vdd dv ct vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion pair
xip sg vr ct vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpl sg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half the tail, trips at balance
xsbp sb sg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 $ strong against xsbn, sg only falls to about 0.55 V
xsbn sb ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 50 nA pull-down

* detector inverters
xsun sup sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit crowbar on slow inputs
xsup sup sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcgn cg_n cg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit crowbar on slow inputs
xcgp cg_n cg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcun cur cg_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xcup cur cg_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrun run st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit crowbar on slow inputs
xrup run st vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias_ok gate and rise delay
* The NAND pull-down is starved by xnst and ok_n hangs on xcok, so bias_ok rises
* about 3 us after all three inputs are good and never without core current. It
* falls at full speed. The delay hides detector glitches while the core starts.
xna1 ok_n sup na1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum NAND3
xna2 na1 cur na2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna3 na2 run na3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnst na3 ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 50 nA sets the delay
xcok ok_n vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, to vdd so ok_n starts high
xpa1 ok_n sup vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa2 ok_n cur vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa3 ok_n run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xokn bias_ok ok_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the bridge and wire
xokp bias_ok ok_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
cw_ok bias_ok vss 5f
.ends radmote_bias
