* radmote_threshold: window thresholds around vref
.subckt radmote_threshold vdd vss vref th_hi th_lo ib

* bias input and copies
* I_th is a quarter of ib, about 125 nA, and xrh/xrl use the same res_high_po
* as the bias core, so Vth = I_th * R tracks kT/q and not the resistor corner.
xpda ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 units take the 0.5 uA input, one instance each for mismatch
xpdb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdc ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdd ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xps th_hi ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 unit sources I_th into th_hi
xpn nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 unit feeds the sink mirror

* sink mirror
xnd nb nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ long for matching to xns
xns th_lo nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sinks I_th from th_lo

* window resistors
xrh th_hi vref vss sky130_fd_pr__res_high_po w=0.35 l=130 $ 130 kohm gives 16.3 mV at tt and at least 13.5 mV at slow_cold
xrl vref th_lo vss sky130_fd_pr__res_high_po w=0.35 l=128 $ 2 um shorter than xrh, because the sink mirror gives more current at the corners

* kickback filter
* The caps go to vref, so a kick on vref moves both thresholds with it.
xch th_hi vref sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, 24 ns with xrh
xcl th_lo vref sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, 24 ns with xrl
cw_hi th_hi vss 5f
cw_lo th_lo vss 5f
.ends radmote_threshold
