* radmote_comparator
.subckt radmote_comparator vdd vss vref in th sel_trim clk trim4 trim3 trim2 trim1 trim0 q ib

* bias mirror
Xbias ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide and short so the tail saturates early
Xtail src ib vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 1.5 uA, 1.5 times the diode

* preamp
* The pair well goes to vdd, not to src. With the well on src the drain junctions carried
* latch kickback onto src and from there into in and th (13 mV instead of 0.1 mV).
Xpairi pa_i in src vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 80 um2 for under 2 mV pair offset, weak inversion
Xpairr pa_r rin src vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to pairi
XRi pa_i vss vss sky130_fd_pr__res_high_po w=0.35 l=550 $ about 510k, gain 7 at 1 uA a side
XRr pa_r vss vss sky130_fd_pr__res_high_po w=0.35 l=550 $ matched to XRi
XCi pa_i vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200f soaks up latch kickback
XCr pa_r vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matched to XCi
cw_pa_i pa_i vss 3f $ wire estimate
cw_pa_r pa_r vss 3f $ wire estimate
cw_rin rin vss 3f $ wire estimate

* reference select
Xselthn th nsel rin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kOhm at 0.6 V, small against th
Xselthp th sel rin vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt so it still helps at 0.6 V
Xselrefn vref sel rin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as th switch
Xselrefp vref nsel rin vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as th switch
Xselinv1n nsel sel_trim vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xselinv1p nsel sel_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for even edges
Xselinv2n sel nsel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xselinv2p sel nsel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for even edges

* trim dac
* A set bit steers its units into pa_i and raises the trip point, a clear bit steers them
* into pa_r. The fixed unit centres the range on code 16, so one code step moves two units
* (about 19 nA) from one side to the other. The LSB is that current over the pair gm, both
* set by the same ib, so it holds 1.37 to 1.45 mV over the corners.
Xunit0_0 dac0 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow and long for about 10 nA
Xunit1_0 dac1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched unit
Xunit1_1 dac1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched unit
Xunit2_0 dac2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched unit
Xunit2_1 dac2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched unit
Xunit2_2 dac2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched unit
Xunit2_3 dac2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched unit
Xunit3_0 dac3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched unit
Xunit3_1 dac3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched unit
Xunit3_2 dac3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched unit
Xunit3_3 dac3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched unit
Xunit3_4 dac3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched unit
Xunit3_5 dac3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched unit
Xunit3_6 dac3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched unit
Xunit3_7 dac3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched unit
Xunit4_0 dac4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched unit
Xunit4_1 dac4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched unit
Xunit4_2 dac4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched unit
Xunit4_3 dac4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched unit
Xunit4_4 dac4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched unit
Xunit4_5 dac4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched unit
Xunit4_6 dac4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched unit
Xunit4_7 dac4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched unit
Xunit4_8 dac4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched unit
Xunit4_9 dac4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched unit
Xunit4_10 dac4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched unit
Xunit4_11 dac4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched unit
Xunit4_12 dac4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched unit
Xunit4_13 dac4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched unit
Xunit4_14 dac4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched unit
Xunit4_15 dac4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched unit
Xunitfix pa_r ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched unit
Xswi0 dac0 t0 pa_i vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries nA
Xswr0 dac0 tb0 pa_r vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xswi1 dac1 t1 pa_i vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries nA
Xswr1 dac1 tb1 pa_r vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xswi2 dac2 t2 pa_i vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries nA
Xswr2 dac2 tb2 pa_r vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xswi3 dac3 t3 pa_i vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries nA
Xswr3 dac3 tb3 pa_r vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xswi4 dac4 t4 pa_i vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries nA
Xswr4 dac4 tb4 pa_r vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xtinv0an tb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xtinv0ap tb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for even edges
Xtinv0bn t0 tb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xtinv0bp t0 tb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for even edges
Xtinv1an tb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xtinv1ap tb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for even edges
Xtinv1bn t1 tb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xtinv1bp t1 tb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for even edges
Xtinv2an tb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xtinv2ap tb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for even edges
Xtinv2bn t2 tb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xtinv2bp t2 tb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for even edges
Xtinv3an tb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xtinv3ap tb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for even edges
Xtinv3bn t3 tb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xtinv3bp t3 tb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for even edges
Xtinv4an tb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xtinv4ap tb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for even edges
Xtinv4bn t4 tb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xtinv4bp t4 tb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for even edges

* clock buffer
Xclkinvn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives latch tail and resets
Xclkinvp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for even edges
cw_clkb clkb vss 3f $ wire estimate

* strongarm latch
* PMOS inputs because the preamp outputs sit near 0.5 V. clk high evaluates, clk low pulls
* every internal node to vss, which leaves the SR latch holding.
Xsatail sat clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast evaluation
Xsainp sxi pa_i sat vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 1 mV offset after preamp gain
Xsainr sxr pa_r sat vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to sainp
Xsacpi sa_set sa_reset sxi vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, minimum length added about 4 mV of offset
Xsacpr sa_reset sa_set sxr vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to sacpi
Xsacni sa_set sa_reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for the same reason
Xsacnr sa_reset sa_set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to sacni
Xsarsi sxi clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, resets in 500 ns
Xsarsr sxr clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xsarsoi sa_set clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xsarsor sa_reset clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* sr latch and output
* Both latch outputs rise together before one wins, so they go through inverters with a high
* threshold (weak NMOS) to avoid setting and resetting the NAND latch at the same time.
Xsetinvn setb sa_set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak NMOS, threshold near 1 V
Xsetinvp setb sa_set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-up for the high threshold
Xresetinvn resetb sa_reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as setinv
Xresetinvp resetb sa_reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as setinv
Xnandqpa ql setb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small gate
Xnandqpb ql qbl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small gate
Xnandqna ql setb nandq_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, so twice minimum
Xnandqnb nandq_mid qbl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, so twice minimum
Xnandqbpa qbl resetb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small gate
Xnandqbpb qbl ql vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small gate
Xnandqbna qbl resetb nandqb_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, so twice minimum
Xnandqbnb nandqb_mid ql vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, so twice minimum
Xoutinvn q qbl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives bridge and wire
Xoutinvp q qbl vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the NMOS for even edges

.ends radmote_comparator
