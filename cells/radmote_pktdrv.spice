* Radmote packet driver

* Gates
* Minimum inverters by default, because each drives one or two gates of a few fF. The
* delay and dead-time stages pass a longer l to slow themselves down.
.subckt radmote_pktdrv_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
XMn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends radmote_pktdrv_inv

* stacked NMOS at twice the inverter width for even edges
.subckt radmote_pktdrv_nand2 a b y vdd vss
XMna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends radmote_pktdrv_nand2

* three stacked NMOS at three times the inverter width
.subckt radmote_pktdrv_nand3 a b c y vdd vss
XMna y a m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMnc m2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends radmote_pktdrv_nand3

* stacked PMOS at twice the inverter width
.subckt radmote_pktdrv_nor2 a b y vdd vss
XMna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMpb y b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends radmote_pktdrv_nor2

.subckt radmote_pktdrv vdd vss vref lo_p lo_n clk pkt_p pkt_n pkt_2 pkt pre bot_a bot_b

* Input buffers
Xclk1 clk clkb vdd vss radmote_pktdrv_inv
Xp1 pkt_p pb vdd vss radmote_pktdrv_inv
Xp2 pb p vdd vss radmote_pktdrv_inv
Xn1 pkt_n nb vdd vss radmote_pktdrv_inv
Xn2 nb n vdd vss radmote_pktdrv_inv
Xt1 pkt_2 twob vdd vss radmote_pktdrv_inv
Xt2 twob two vdd vss radmote_pktdrv_inv

* Precharge time after the falling edge
* About 63 ns at tt. A -Q precharge starts only with the valid request below, about 12
* ns after the edge, and then has to bring both plates of a double packet to vref
* through 60 kOhm, with a time constant of about 7.5 ns. A 2x spread over corners is
* harmless. The delay line runs only in cycles with a packet, which keeps idle cycles
* quiet.
Xany pb nb any vdd vss radmote_pktdrv_nand2
Xd1 clkb any d0 vdd vss radmote_pktdrv_nand2
Xd2 d0 d1 vdd vss radmote_pktdrv_inv
XRd d1 d2 vss sky130_fd_pr__res_high_po w=0.35 l=500 mult=1
XCd d2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1
* slow input edge, so the first stage is starved to limit crowbar current
Xd3 d2 d3 vdd vss radmote_pktdrv_inv wn=0.42 wp=0.42 l=2
Xd4 d3 late vdd vss radmote_pktdrv_inv

* Valid -Q request, 11 to 14 ns after the falling edge at tt
* The logic changes its requests a few ns after the edge, so a -Q request that ends at
* the edge is still high for that long. start waits for this before it leaves lo_p. The
* RC runs in -Q cycles only, and the NMOS empties it at once at the rising edge.
Xv0 clkb n v0 vdd vss radmote_pktdrv_nand2
Xv1 v0 v1 vdd vss radmote_pktdrv_inv
XRe v1 e1 vss sky130_fd_pr__res_high_po w=0.35 l=160 mult=1
XCe e1 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 mult=1
XMer e1 v0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xe1 e1 e2 vdd vss radmote_pktdrv_inv wn=0.42 wp=0.42 l=2
Xe2 e2 valid vdd vss radmote_pktdrv_inv

* Transfer request
Xreq clkb late any req_b vdd vss radmote_pktdrv_nand3
Xreq1 req_b req vdd vss radmote_pktdrv_inv

* Non-overlapping pre and pkt
* Long-channel stages in the cross-coupling give 0.3 to 0.6 ns of dead time in the core,
* which covers its gate buffers. pre and pkt leave straight from these stages, because
* the core buffers them anyway. Longer stages and a second buffer pair here cost the
* benches 15% more Newton iterations a packet for no gain in charge.
Xno1 req pkt pre_raw vdd vss radmote_pktdrv_nor2
Xno2 req_b pre pkt_raw vdd vss radmote_pktdrv_nor2
Xpr1 pre_raw pre_i1 vdd vss radmote_pktdrv_inv wn=0.42 wp=0.84 l=0.5
Xpr2 pre_i1 pre vdd vss radmote_pktdrv_inv wn=0.42 wp=0.84 l=0.5
Xpk1 pkt_raw pkt_i1 vdd vss radmote_pktdrv_inv wn=0.42 wp=0.84 l=0.5
Xpk2 pkt_i1 pkt vdd vss radmote_pktdrv_inv wn=0.42 wp=0.84 l=0.5

* Bottom plate path enables
* Both follow pkt through long-channel stages. The fast path lets go three stages after
* pkt rises, when pre has long opened, and the slow path takes over one stage later, so
* the ramp begins after the packet switch has closed in the core. At the end the fast
* path takes hold three stages after pkt falls, when the switch has opened, and a plate
* never floats while the switch moves. A floating plate there left the switch's
* turn-off charge on a top plate of a few fF, and an early ramp stepped the top plate
* before it met inm.
Xs1 pkt s1 vdd vss radmote_pktdrv_inv wn=0.42 wp=0.84 l=0.5
Xs2 s1 s2 vdd vss radmote_pktdrv_inv wn=0.42 wp=0.84 l=0.5
Xs3 s2 fast_a vdd vss radmote_pktdrv_inv wn=0.42 wp=0.84 l=0.5
Xs4 fast_a slow_a vdd vss radmote_pktdrv_inv
Xsb slow_a two slow_bb vdd vss radmote_pktdrv_nand2
* Each slow path has its own switch to each end level, enabled with the path, so no
* switch on lo_n moves at a falling edge. A shared end node that changed level with the
* request kicked lo_n, and through the ladder lo_p and the resting plates, as a +Q
* precharge began, and the +Q packet after an idle cycle came out 0.9 % large at tt.
Xsap fast_a pb slow_a_p vdd vss radmote_pktdrv_nor2
Xsan fast_a p slow_a_n vdd vss radmote_pktdrv_nor2
Xsbp slow_bb pb slow_b_p vdd vss radmote_pktdrv_nor2
Xsbn slow_bb p slow_b_n vdd vss radmote_pktdrv_nor2
* Plate b joins start only in a double packet. Through a single packet it rests at lo_p,
* so a single packet moves one plate and draws half the current from vref.
Xfb s2 twob fast_b vdd vss radmote_pktdrv_nor2

* Start and end levels
* Between packets both plates rest at lo_p, where a +Q packet starts, and start moves to
* vref only in the first half of a -Q cycle. From the rising edge the plate follows start
* from lo_n back to lo_p, so a +Q packet straight after a -Q packet finds it there. With
* start at vref to the end of the cycle, that plate had to fall from vref through the
* tap and the edge resistor within the precharge. lo_p then has at least half a cycle to
* settle, and the precharge only ever has to reach vref.
* The switch to lo is minimum, because its channel charge lands on the tap as a -Q
* precharge begins.
Xsn n clkb valid vsel_b vdd vss radmote_pktdrv_nand3
Xsn1 vsel_b vsel vdd vss radmote_pktdrv_inv
XMs0 start vsel_b lo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs1 start vsel vref_drv vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Edge control
* Every current that the driver draws from vref passes 60 kOhm (65 um of 0.35 um poly),
* and every swing toward lo_p passes 100 kOhm (108 um) and the tap. A plate with its slow
* resistor's far end then moves with a time constant of about 4 ns instead of 0.2 ns, so
* the precharge switch in the core draws a few uA from vref while the top plate follows,
* and a plate still settles in the precharge. The packet deck's memory figure shows what
* is left. The tap's resistance, up to 234 kOhm, only slows the swings toward lo_p
* further, and none of them falls in a precharge.
XRv vref vref_drv vss sky130_fd_pr__res_high_po w=0.35 l=65 mult=1
XRl lo_p lo vss sky130_fd_pr__res_high_po w=0.35 l=108 mult=1

* Fast paths
* The far end of each slow resistor follows start with its plate. Left to follow through
* its own 600 kOhm, it held a plate 0.5 % short of vref at the end of the precharge.
XMfa bot_a fast_a start vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMfra ra fast_a start vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMfb bot_b fast_b start vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMfrb rb fast_b start vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Rest of plate b
* Its own 100 kOhm, because on the low level of start a falling plate a would lift it.
* Both share the tap, which a falling plate a lifts too, but plate a falls only while
* the packet switch is open and lo_p settles before the next precharge ends.
XRlb lo_p lo_b vss sky130_fd_pr__res_high_po w=0.35 l=108 mult=1
XMrb bot_b twob lo_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrrb rb twob lo_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Slow paths
* 535 kOhm against the 20.6 fF plate and the resistor's own capacitance on the plate side
* (about 12 fF) gives a time constant of about 17 ns, and the tap adds up to 234 kOhm at
* code 63 and slow_cold. A -Q plate then ends within 0.07 % of its swing from lo_n as the
* switch opens. 640 kOhm with a 1 MOhm ladder left 0.25 %, because the plate's charge
* lifts the tap and with it plate b at rest, which comes back only as the loop settles.
* The top plate stays within 35 mV of vref at slow_cold and code 0, the largest swing,
* and the ramp ends early enough for the integrator to settle before the rising edge. The
* switch sits at the end level side, because the resistor's capacitance, charged to the
* end level, gave the plate a step of 130 mV when the switch stood between resistor and
* plate.
XMsap ra slow_a_p vref_drv vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsan ra slow_a_n lo_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsbp rb slow_b_p vref_drv vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsbn rb slow_b_n lo_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRa ra bot_a vss sky130_fd_pr__res_high_po w=0.35 l=537 mult=1
XRb rb bot_b vss sky130_fd_pr__res_high_po w=0.35 l=537 mult=1

* Wire estimates to the core
Cw_bot_a bot_a vss 3f
Cw_bot_b bot_b vss 3f
Cw_pkt pkt vss 3f
Cw_pre pre vss 3f

.ends radmote_pktdrv
