* radmote_core: integrator with reset, packet and precharge switches
.subckt radmote_core vdd vss vref inm out fb rst pkt pre bot_a bot_b ib_ota

* amplifier
xota vdd vss vref inm out ib_ota radmote_ota

* integrating capacitor, 22.21 x 22.21 um for 1 pF
* The capm plate faces inm because the metal3 plate carries the larger parasitic to substrate.
xcint inm fb sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* packet capacitors, 3.06 x 3.06 um for about 20.6 fF each
* The packet-size trim can only lower Q, so the untrimmed packet of the worse sign must
* stay above 10.5 fC at fast_hot with 3 sigma of mismatch.
xcpa top bot_a sky130_fd_pr__cap_mim_m3_1 w=3.06 l=3.06
xcpb top bot_b sky130_fd_pr__cap_mim_m3_1 w=3.06 l=3.06

* control buffers
* two minimum inverters per input, as the loads are single switch gates
xprst1 rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnrst1 rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xprst2 rst_on rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnrst2 rst_on rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xppkt1 pktb pkt vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnpkt1 pktb pkt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xppkt2 pkt_on pktb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnpkt2 pkt_on pktb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xppre1 preb pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnpre1 preb pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xppre2 pre_on preb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnpre2 pre_on preb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reset path
* The 430 kOhm series resistor (431 um of 0.35 um poly) puts the zero of the reset path near 340 kHz,
* well below the loop crossover, so that the pole-zero pair it forms with Cint costs under one degree.
xtsrst vdd vss vref inm rmid rst_on radmote_tswitch
xrrst rmid fb vss sky130_fd_pr__res_high_po_0p35 l=431

* packet switch
xtspkt vdd vss vref inm top pkt_on radmote_tswitch

* top-plate precharge
* The NMOS leaves part of its channel charge on the floating top plate when it opens,
* and that charge reaches inm with every packet. The PMOS is 4.0 um wide, far more than
* the 33 fF precharge needs, so that its own charge at turn-off, of the other sign,
* cancels it together with the T-switch's share. The packet bench reports the net per
* cycle as injection_fc: -0.037, -0.078 and +0.035 fC at tt, slow_cold and fast_hot on
* the drawn core. Each 0.1 um of width moves it by about +0.05 fC.
xnpre top pre_on vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xppre top preb vref vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends radmote_core
