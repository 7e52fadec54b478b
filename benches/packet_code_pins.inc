* Packet-size code pins, each bit through 1 kOhm as from the logic
* Codes cp1 and cn1 hold from the start. A deck that steps them gives t2 and t3, and the
* codes then move to cp2, cn2 and to cp3, cn3 over 2 ns from those times.
.func code_bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

.subckt radmote_code_pins p5 p4 p3 p2 p1 p0 n5 n4 n3 n2 n1 n0 vss
+ params: cp1=0 cn1=0 cp2=0 cn2=0 cp3=0 cn3=0 t2=1 t3=2
Vp5 p5_src vss pwl(0 {vdd*code_bit(cp1,32)} {t2} {vdd*code_bit(cp1,32)} {t2+2n} {vdd*code_bit(cp2,32)} {t3} {vdd*code_bit(cp2,32)} {t3+2n} {vdd*code_bit(cp3,32)})
Vp4 p4_src vss pwl(0 {vdd*code_bit(cp1,16)} {t2} {vdd*code_bit(cp1,16)} {t2+2n} {vdd*code_bit(cp2,16)} {t3} {vdd*code_bit(cp2,16)} {t3+2n} {vdd*code_bit(cp3,16)})
Vp3 p3_src vss pwl(0 {vdd*code_bit(cp1,8)} {t2} {vdd*code_bit(cp1,8)} {t2+2n} {vdd*code_bit(cp2,8)} {t3} {vdd*code_bit(cp2,8)} {t3+2n} {vdd*code_bit(cp3,8)})
Vp2 p2_src vss pwl(0 {vdd*code_bit(cp1,4)} {t2} {vdd*code_bit(cp1,4)} {t2+2n} {vdd*code_bit(cp2,4)} {t3} {vdd*code_bit(cp2,4)} {t3+2n} {vdd*code_bit(cp3,4)})
Vp1 p1_src vss pwl(0 {vdd*code_bit(cp1,2)} {t2} {vdd*code_bit(cp1,2)} {t2+2n} {vdd*code_bit(cp2,2)} {t3} {vdd*code_bit(cp2,2)} {t3+2n} {vdd*code_bit(cp3,2)})
Vp0 p0_src vss pwl(0 {vdd*code_bit(cp1,1)} {t2} {vdd*code_bit(cp1,1)} {t2+2n} {vdd*code_bit(cp2,1)} {t3} {vdd*code_bit(cp2,1)} {t3+2n} {vdd*code_bit(cp3,1)})
Vn5 n5_src vss pwl(0 {vdd*code_bit(cn1,32)} {t2} {vdd*code_bit(cn1,32)} {t2+2n} {vdd*code_bit(cn2,32)} {t3} {vdd*code_bit(cn2,32)} {t3+2n} {vdd*code_bit(cn3,32)})
Vn4 n4_src vss pwl(0 {vdd*code_bit(cn1,16)} {t2} {vdd*code_bit(cn1,16)} {t2+2n} {vdd*code_bit(cn2,16)} {t3} {vdd*code_bit(cn2,16)} {t3+2n} {vdd*code_bit(cn3,16)})
Vn3 n3_src vss pwl(0 {vdd*code_bit(cn1,8)} {t2} {vdd*code_bit(cn1,8)} {t2+2n} {vdd*code_bit(cn2,8)} {t3} {vdd*code_bit(cn2,8)} {t3+2n} {vdd*code_bit(cn3,8)})
Vn2 n2_src vss pwl(0 {vdd*code_bit(cn1,4)} {t2} {vdd*code_bit(cn1,4)} {t2+2n} {vdd*code_bit(cn2,4)} {t3} {vdd*code_bit(cn2,4)} {t3+2n} {vdd*code_bit(cn3,4)})
Vn1 n1_src vss pwl(0 {vdd*code_bit(cn1,2)} {t2} {vdd*code_bit(cn1,2)} {t2+2n} {vdd*code_bit(cn2,2)} {t3} {vdd*code_bit(cn2,2)} {t3+2n} {vdd*code_bit(cn3,2)})
Vn0 n0_src vss pwl(0 {vdd*code_bit(cn1,1)} {t2} {vdd*code_bit(cn1,1)} {t2+2n} {vdd*code_bit(cn2,1)} {t3} {vdd*code_bit(cn2,1)} {t3+2n} {vdd*code_bit(cn3,1)})
Rp5 p5_src p5 1k
Rp4 p4_src p4 1k
Rp3 p3_src p3 1k
Rp2 p2_src p2 1k
Rp1 p1_src p1 1k
Rp0 p0_src p0 1k
Rn5 n5_src n5 1k
Rn4 n4_src n4 1k
Rn3 n3_src n3 1k
Rn2 n2_src n2 1k
Rn1 n1_src n1 1k
Rn0 n0_src n0 1k
.ends radmote_code_pins
