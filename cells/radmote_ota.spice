* radmote_ota: folded cascode with lvt PMOS inputs and a cascoded PMOS mirror
.subckt radmote_ota vdd vss inp inn out ib

* bias input
* Every ratio below is made of copies of this 4/2 unit at 1 uA, because the continuous models bin by width.
* 4/2 keeps its Vdsat near 0.12 V, which the tail needs at 1.5 V.
xpbias ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, six units for 6 uA
xptail1 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptail2 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptail3 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptail4 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptail5 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptail6 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* 120 um2 each for about 1.4 mV of pair offset sigma, W/L of 7.5 for near weak inversion at 3 uA
xpin1 fold1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpin2 fold2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58

* folding sinks, four units of 1 uA each
* 1.33/8 runs at a Vdsat of 0.2 V, so that their gm and their share of the offset stay low
xnsink11 fold1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=8 ad=0.386 as=0.386 pd=3.24 ps=3.24
xnsink12 fold1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=8 ad=0.386 as=0.386 pd=3.24 ps=3.24
xnsink13 fold1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=8 ad=0.386 as=0.386 pd=3.24 ps=3.24
xnsink14 fold1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=8 ad=0.386 as=0.386 pd=3.24 ps=3.24
xnsink21 fold2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=8 ad=0.386 as=0.386 pd=3.24 ps=3.24
xnsink22 fold2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=8 ad=0.386 as=0.386 pd=3.24 ps=3.24
xnsink23 fold2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=8 ad=0.386 as=0.386 pd=3.24 ps=3.24
xnsink24 fold2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=8 ad=0.386 as=0.386 pd=3.24 ps=3.24

* NMOS cascodes, 1 uA each
* 12/3 for gain at the low end of the output swing, no wider because its capacitance sits on the folding node
xncas1 out vcn fold1 vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xncas2 mirror vcn fold2 vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58

* PMOS cascodes
* lvt 4/1, because a regular PMOS leaves the vcp leg no room at 1.5 V
xpcas1 out vcp top1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcas2 mirror vcp top2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror load
* lvt 1.4/3.2 at a Vdsat of 0.3 V for a low offset share, small to keep the mirror pole well above crossover
xptop1 top1 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=3.2 ad=0.406 as=0.406 pd=3.38 ps=3.38
xptop2 top2 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=3.2 ad=0.406 as=0.406 pd=3.38 ps=3.38

* sink bias, one unit of each kind
xpleg1 vbn ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=8 ad=0.386 as=0.386 pd=3.24 ps=3.24

* NMOS cascode bias
* The resistor sets the sink Vds to 1 uA x 320 kOhm and the diode above it is a copy of the cascode.
xpleg2 vcn ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncr vcn vcn srcn vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrcn srcn vss vss sky130_fd_pr__res_high_po_0p35 l=323

* PMOS cascode bias
* 430 kOhm leaves the mirror load about 0.4 V of Vds, and the diode is a copy of the PMOS cascode.
xnleg3 vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=8 ad=0.386 as=0.386 pd=3.24 ps=3.24
xpcr vcp vcp srcp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrcp vdd srcp vss sky130_fd_pr__res_high_po_0p35 l=430

.ends radmote_ota
