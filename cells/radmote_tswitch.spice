* radmote_tswitch: low-leakage T-switch, side a faces the integrating node
.subckt radmote_tswitch vdd vss vref a b on

* gate inverter
* The pull-up is weak and long, so onb rises over a few ns and the inner device opens
* slowly. Its channel charge, drawn from side a at turn-on, then drains back into side a
* instead of being split with the small midpoint, which the tie clears to vref. With a
* minimum pull-up that loss grew with the lvt device's gate drive from slow_cold to
* fast_hot and set most of the corner spread of the packet charge.
xpinv onb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xninv onb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* inner device
* Its n-well is vref and its midpoint is held at vref while off, so it sees neither Vds nor junction bias.
* 1/0.35 gives about 80 kOhm at slow_cold with 0.6 V of gate drive.
xpin a onb mid vref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outer device
* 0.65/0.15. Its turn-on charge, drawn from side b, and the half of its channel that
* leaves through mid at turn-off nearly cancel. A wider device makes the net charge per
* packet cycle more positive, most at fast_hot. The packet bench reports the sum with
* the precharge pair as injection_fc.
xnout mid on b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88

* midpoint tie to vref while off
* minimum size, because it only has to hold mid against the leakage of the outer device
xntie mid onb vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends radmote_tswitch
