* radmote_pktref: packet low levels, a ladder from vref to vss with one 6-bit tap selector a sign

* Eight ladder units
* Each unit is its own instance, so each draws its own mismatch. 0.35/4.05 um is about
* 5.0 kOhm at tt, and 160 units draw 0.75 uA from vref at tt, 0.69 uA at slow_cold and
* 0.83 uA at fast_hot. Tap 63 then sits behind 0.24 of the ladder, 208 kOhm at tt and
* 234 kOhm at slow_cold with its switches, in series with the driver's slow path. With
* 1 MOhm a -Q plate on tap 63 was still 0.25 % of its swing from the tap's level as the
* switch opened at slow_cold. A unit's sigma of about 2 % is 0.08 mV on a 3.75 mV step.
.subckt radmote_pktref_row t0 t1 t2 t3 t4 t5 t6 t7 t8 vss
XR1 t1 t0 vss sky130_fd_pr__res_high_po w=0.35 l=4.05
XR2 t2 t1 vss sky130_fd_pr__res_high_po w=0.35 l=4.05
XR3 t3 t2 vss sky130_fd_pr__res_high_po w=0.35 l=4.05
XR4 t4 t3 vss sky130_fd_pr__res_high_po w=0.35 l=4.05
XR5 t5 t4 vss sky130_fd_pr__res_high_po w=0.35 l=4.05
XR6 t6 t5 vss sky130_fd_pr__res_high_po w=0.35 l=4.05
XR7 t7 t6 vss sky130_fd_pr__res_high_po w=0.35 l=4.05
XR8 t8 t7 vss sky130_fd_pr__res_high_po w=0.35 l=4.05
.ends radmote_pktref_row

* One of eight taps, s2 most significant
* Minimum NMOS. The taps lie below 0.24 V, so even at slow_cold each switch has over
* 1.3 V of gate drive, and the six stages of both levels add about 15 kOhm to a tap.
* The codes are static while packets run, so their channel charge does not matter.
.subckt radmote_pktref_sel8 in0 in1 in2 in3 in4 in5 in6 in7 out s2 s1 s0 s2b s1b s0b vss
XMa0 a0 s0b in0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMa1 a0 s0 in1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMa2 a1 s0b in2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMa3 a1 s0 in3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMa4 a2 s0b in4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMa5 a2 s0 in5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMa6 a3 s0b in6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMa7 a3 s0 in7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb0 b0 s1b a0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb1 b0 s1 a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb2 b1 s1b a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb3 b1 s1 a3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc0 out s2b b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc1 out s2 b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends radmote_pktref_sel8

.subckt radmote_pktref_inv a y vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends radmote_pktref_inv

* Six bits, b5 most significant
.subckt radmote_pktref_sel64 b5 b4 b3 b2 b1 b0 lo vdd vss
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63

* complements
Xi5 b5 b5b vdd vss radmote_pktref_inv
Xi4 b4 b4b vdd vss radmote_pktref_inv
Xi3 b3 b3b vdd vss radmote_pktref_inv
Xi2 b2 b2b vdd vss radmote_pktref_inv
Xi1 b1 b1b vdd vss radmote_pktref_inv
Xi0 b0 b0b vdd vss radmote_pktref_inv

* low bits within each group of eight taps
Xg0 t0 t1 t2 t3 t4 t5 t6 t7 g0 b2 b1 b0 b2b b1b b0b vss radmote_pktref_sel8
Xg1 t8 t9 t10 t11 t12 t13 t14 t15 g1 b2 b1 b0 b2b b1b b0b vss radmote_pktref_sel8
Xg2 t16 t17 t18 t19 t20 t21 t22 t23 g2 b2 b1 b0 b2b b1b b0b vss radmote_pktref_sel8
Xg3 t24 t25 t26 t27 t28 t29 t30 t31 g3 b2 b1 b0 b2b b1b b0b vss radmote_pktref_sel8
Xg4 t32 t33 t34 t35 t36 t37 t38 t39 g4 b2 b1 b0 b2b b1b b0b vss radmote_pktref_sel8
Xg5 t40 t41 t42 t43 t44 t45 t46 t47 g5 b2 b1 b0 b2b b1b b0b vss radmote_pktref_sel8
Xg6 t48 t49 t50 t51 t52 t53 t54 t55 g6 b2 b1 b0 b2b b1b b0b vss radmote_pktref_sel8
Xg7 t56 t57 t58 t59 t60 t61 t62 t63 g7 b2 b1 b0 b2b b1b b0b vss radmote_pktref_sel8

* high bits pick the group
Xtop g0 g1 g2 g3 g4 g5 g6 g7 lo b5 b4 b3 b5b b4b b3b vss radmote_pktref_sel8
.ends radmote_pktref_sel64

.subckt radmote_pktref vdd vss vref p5 p4 p3 p2 p1 p0 n5 n4 n3 n2 n1 n0 lo_p lo_n

* Ladder of 160 units
* The lowest 64 taps feed the selectors, so lo(c) = c Vref / 160. The wires are short
* next to the units, so only the outputs carry a wire estimate.
Xr0 vss t1 t2 t3 t4 t5 t6 t7 t8 vss radmote_pktref_row
Xr1 t8 t9 t10 t11 t12 t13 t14 t15 t16 vss radmote_pktref_row
Xr2 t16 t17 t18 t19 t20 t21 t22 t23 t24 vss radmote_pktref_row
Xr3 t24 t25 t26 t27 t28 t29 t30 t31 t32 vss radmote_pktref_row
Xr4 t32 t33 t34 t35 t36 t37 t38 t39 t40 vss radmote_pktref_row
Xr5 t40 t41 t42 t43 t44 t45 t46 t47 t48 vss radmote_pktref_row
Xr6 t48 t49 t50 t51 t52 t53 t54 t55 t56 vss radmote_pktref_row
Xr7 t56 t57 t58 t59 t60 t61 t62 t63 t64 vss radmote_pktref_row
Xr8 t64 t65 t66 t67 t68 t69 t70 t71 t72 vss radmote_pktref_row
Xr9 t72 t73 t74 t75 t76 t77 t78 t79 t80 vss radmote_pktref_row
Xr10 t80 t81 t82 t83 t84 t85 t86 t87 t88 vss radmote_pktref_row
Xr11 t88 t89 t90 t91 t92 t93 t94 t95 t96 vss radmote_pktref_row
Xr12 t96 t97 t98 t99 t100 t101 t102 t103 t104 vss radmote_pktref_row
Xr13 t104 t105 t106 t107 t108 t109 t110 t111 t112 vss radmote_pktref_row
Xr14 t112 t113 t114 t115 t116 t117 t118 t119 t120 vss radmote_pktref_row
Xr15 t120 t121 t122 t123 t124 t125 t126 t127 t128 vss radmote_pktref_row
Xr16 t128 t129 t130 t131 t132 t133 t134 t135 t136 vss radmote_pktref_row
Xr17 t136 t137 t138 t139 t140 t141 t142 t143 t144 vss radmote_pktref_row
Xr18 t144 t145 t146 t147 t148 t149 t150 t151 t152 vss radmote_pktref_row
Xr19 t152 t153 t154 t155 t156 t157 t158 t159 vref vss radmote_pktref_row

* Selectors
Xsel_p p5 p4 p3 p2 p1 p0 lo_p vdd vss
+ vss t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 radmote_pktref_sel64
Xsel_n n5 n4 n3 n2 n1 n0 lo_n vdd vss
+ vss t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 radmote_pktref_sel64

* Wire estimates to the driver
Cw_lo_p lo_p vss 5f
Cw_lo_n lo_n vss 5f

.ends radmote_pktref
