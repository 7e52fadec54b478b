* radmote_tswitch: low-leakage T-switch, side a faces the integrating node
.subckt radmote_tswitch vdd vss vref a b on

* gate inverter
* minimum devices, since it only drives the inner gate and the tie gate
xpinv onb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xninv onb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* inner device
* Its n-well is vref and its midpoint is held at vref while off, so it sees neither Vds nor junction bias.
* 1/0.35 gives about 80 kOhm at slow_cold with 0.6 V of gate drive.
xpin a onb mid vref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outer device
* 0.65/0.15 balances its turn-on charge against the turn-off charge of the inner device,
* which leaves under 0.2 fC net per packet cycle at every corner.
xnout mid on b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88

* midpoint tie to vref while off
* minimum size, because it only has to hold mid against the leakage of the outer device
xntie mid onb vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends radmote_tswitch
