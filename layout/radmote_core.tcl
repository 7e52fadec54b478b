# Layout of radmote_core from the SKY130 device generators, run from the project root by make layout

# device sizes, by schematic instance
set size(xota.xpbias)       {w 4 l 2}
foreach name {xptail1 xptail2 xptail3 xptail4 xptail5 xptail6} { set size(xota.$name) {w 4 l 2} }
set size(xota.xpleg1)       {w 4 l 2}
set size(xota.xpleg2)       {w 4 l 2}
set size(xota.xpin1)        {w 30 l 4}
set size(xota.xpin2)        {w 30 l 4}
foreach name {xnsink11 xnsink12 xnsink13 xnsink14 xnsink21 xnsink22 xnsink23 xnsink24} { set size(xota.$name) {w 1.33 l 8} }
set size(xota.xnbn)         {w 1.33 l 8}
set size(xota.xnleg3)       {w 1.33 l 8}
set size(xota.xncas1)       {w 12 l 3}
set size(xota.xncas2)       {w 12 l 3}
set size(xota.xncr)         {w 12 l 3}
set size(xota.xpcas1)       {w 4 l 1}
set size(xota.xpcas2)       {w 4 l 1}
set size(xota.xpcr)         {w 4 l 1}
set size(xota.xptop1)       {w 1.4 l 3.2}
set size(xota.xptop2)       {w 1.4 l 3.2}
set size(xota.xrcn)         {l 323 segments 15}
set size(xota.xrcp)         {l 430 segments 19}
set size(xprst1)            {w 0.84 l 0.15}
set size(xnrst1)            {w 0.42 l 0.15}
set size(xprst2)            {w 0.84 l 0.15}
set size(xnrst2)            {w 0.42 l 0.15}
set size(xppkt1)            {w 0.84 l 0.15}
set size(xnpkt1)            {w 0.42 l 0.15}
set size(xppkt2)            {w 0.84 l 0.15}
set size(xnpkt2)            {w 0.42 l 0.15}
set size(xppre1)            {w 0.84 l 0.15}
set size(xnpre1)            {w 0.42 l 0.15}
set size(xppre2)            {w 0.84 l 0.15}
set size(xnpre2)            {w 0.42 l 0.15}
set size(xtsrst.xpinv)      {w 0.42 l 4}
set size(xtsrst.xninv)      {w 0.42 l 0.15}
set size(xtsrst.xpin)       {w 1 l 0.35}
set size(xtsrst.xnout)      {w 0.65 l 0.15}
set size(xtsrst.xntie)      {w 0.42 l 0.15}
set size(xtspkt.xpinv)      {w 0.42 l 4}
set size(xtspkt.xninv)      {w 0.42 l 0.15}
set size(xtspkt.xpin)       {w 1 l 0.35}
set size(xtspkt.xnout)      {w 0.65 l 0.15}
set size(xtspkt.xntie)      {w 0.42 l 0.15}
set size(xnpre)             {w 0.42 l 0.15}
set size(xppre)             {w 4.0 l 0.15}
set dev_w_ppre [dict get $size(xppre) w]
set size(xrrst)             {l 431 segments 19}
set size(xcint)             {w 22.21 l 22.21}
set size(xcpa)              {w 3.06 l 3.06}
set size(xcpb)              {w 3.06 l 3.06}

# Poly resistors are drawn as odd runs of straight segments in series, because
# the kit draws res_high_po straight only, and netgen adds the lengths back up.

set pdk sky130_fd_pr__

# drawing helpers, in um
proc snap5 {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    set xa [snap5 [expr {min($x1, $x2)}]]
    set xb [snap5 [expr {max($x1, $x2)}]]
    set ya [snap5 [expr {min($y1, $y2)}]]
    set yb [snap5 [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.26}} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.26}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc pad {layer x y wx wy} {
    set x [snap5 $x]
    set y [snap5 $y]
    rect $layer [expr {$x - $wx / 2.0}] [expr {$y - $wy / 2.0}] [expr {$x + $wx / 2.0}] [expr {$y + $wy / 2.0}]
}

proc mcon {x y} {
    pad li $x $y 0.17 0.17
    pad m1 $x $y 0.29 0.29
    pad mcon $x $y 0.17 0.17
}

proc via1 {x y} {
    pad m1 $x $y 0.26 0.32
    pad m2 $x $y 0.32 0.26
    pad via1 $x $y 0.26 0.26
}

# via1 with its second-metal overhang along y, for strips that sit close side by side
proc via1v {x y} {
    pad m1 $x $y 0.26 0.32
    pad m2 $x $y 0.26 0.32
    pad via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    pad m2 $x $y 0.28 0.37
    pad m3 $x $y 0.37 0.37
    pad via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    pad m3 $x $y 0.38 0.38
    pad m4 $x $y 0.38 0.38
    pad via3 $x $y 0.32 0.32
}

proc stack13 {x y} { via1 $x $y ; via2 $x $y }
proc stack02 {x y} { mcon $x $y ; via1 $x $y }
proc stack03 {x y} { mcon $x $y ; via1 $x $y ; via2 $x $y }

# Place a generator cell with its origin at (x, y).
proc place {name device x y params} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$device $name {*}$params
    select cell $name
    set b [box values]
    set cx [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set cy [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]
    set llx [snap5 [expr {[lindex $b 0] + $x - $cx}]]
    set lly [snap5 [expr {[lindex $b 1] + $y - $cy}]]
    move to ${llx}um ${lly}um
    select clear
}

# MOS terminals: left and right diffusion strips, top and bottom gate strips, ring half sizes
proc mos {name device x y sizes {extra {}}} {
    global dev pdk
    set w [dict get $sizes w]
    set l [dict get $sizes l]
    place $name $pdk$device $x $y [concat [list w $w l $l nf 1 m 1] $extra]
    set gate [expr {[string match p* $device] ? 0.32 : 0.275}]
    set ring [expr {[string match p* $device] ? 0.915 : 0.87}]
    set dev($name,x) $x
    set dev($name,y) $y
    set dev($name,L) [expr {$x - $l / 2.0 - 0.145}]
    set dev($name,R) [expr {$x + $l / 2.0 + 0.145}]
    set dev($name,Gt) [expr {$y + $w / 2.0 + $gate}]
    set dev($name,Gb) [expr {$y - $w / 2.0 - $gate}]
    set dev($name,rx) [expr {$l / 2.0 + 0.8}]
    set dev($name,ry) [expr {$w / 2.0 + $ring}]
    set dev($name,w) $w
    set dev($name,l) $l
    grow_gates $name
}

# Center pitch of two generator cells whose guard rings share one side.
# Where the two differ in width, the narrower one leaves out its contacts on
# that side, because Magic refuses contacts that partly overlap between cells.
proc abut {l1 l2} { return [expr {($l1 + $l2) / 2.0 + 1.43}] }

# li bridge from a diffusion strip to the device's own guard ring (source to body)
proc tie {name side} {
    global dev
    set x $dev($name,x)
    set y $dev($name,y)
    set h [expr {min(0.3, $dev($name,w) / 2.0)}]
    if {$side eq "L"} {
        rect li [expr {$x - $dev($name,rx) + 0.1}] [expr {$y - $h}] $dev($name,L) [expr {$y + $h}]
    } else {
        rect li $dev($name,R) [expr {$y - $h}] [expr {$x + $dev($name,rx) - 0.1}] [expr {$y + $h}]
    }
}

# Gate contact extended in m1 to a line at y_to, kept as wide as the contact
proc gate_stub {name side y_to} {
    global dev
    set half [expr {max($dev($name,l) / 2.0 - 0.02, 0.145)}]
    rect m1 [expr {$dev($name,x) - $half}] $dev($name,$side) [expr {$dev($name,x) + $half}] $y_to
}

# The gate contacts of minimum-length devices are under the metal1 minimum area,
# so each is grown outwards by 0.06 um.
proc grow_gates {name} {
    global dev
    if {$dev($name,l) > 0.5} return
    set half [expr {max($dev($name,l) / 2.0 - 0.02, 0.145)}]
    rect m1 [expr {$dev($name,x) - $half}] [expr {$dev($name,Gt) - 0.115}] [expr {$dev($name,x) + $half}] [expr {$dev($name,Gt) + 0.175}]
    rect m1 [expr {$dev($name,x) - $half}] [expr {$dev($name,Gb) - 0.175}] [expr {$dev($name,x) + $half}] [expr {$dev($name,Gb) + 0.115}]
}

# m1 strip joining two gate contacts or a strip to a gate line
proc gate_line {y x1 x2} { hwire m1 $y $x1 $x2 0.23 }

proc label_port {name layer x y index} {
    pad $layer $x $y 0.4 0.4
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

proc nfet {name x y sizes {extra {}}} { mos $name nfet_01v8 $x $y $sizes $extra }
proc pfet {name x y sizes {extra {}}} { mos $name pfet_01v8 $x $y $sizes $extra }
proc pfet_lvt {name x y sizes {extra {}}} { mos $name pfet_01v8_lvt $x $y $sizes $extra }

# start from an empty build folder, or Magic would load the last run's cells
file delete -force build/layout
file mkdir build/layout
cd build/layout
load radmote_core -silent
box values 0 0 0 0
snap internal
units microns

# floorplan, bottom to top
set y_res_bottom 0.2
set y_n1 32.335
set y_n2 [expr {$y_n1 + 2.9}]
set y_p 40.795
set y_in 53.895
set y_ts 65.865
set y_buf_n 62.5
set y_buf_p 65.695
set y_cint_bottom 72.5
set x_vdd 48.6
set x_vss 49.3

# --------------------------------------------------------------------------
# poly resistors
# Neighbouring rings are kept apart, because Magic refuses tap contacts that
# partly overlap between two cells.

proc resistor {name x0 sizes} {
    global dev pdk y_res_bottom
    set n [dict get $sizes segments]
    set l [snap5 [expr {[dict get $sizes l] / double($n)}]]
    set half_w [expr {($n - 1) * 0.415 + 0.825}]
    set half_h [expr {$l / 2.0 + 2.73}]
    set x [expr {$x0 + $half_w}]
    set y [expr {$y_res_bottom + $half_h}]
    place $name ${pdk}res_high_po_0p35 $x $y [list w 0.35 l $l nx $n]
    set dev($name,x) $x
    set dev($name,y) $y
    set dev($name,right) [expr {$x + $half_w}]
    set dev($name,top) [expr {$y + $l / 2.0 + 1.2}]
    set dev($name,bottom) [expr {$y - $l / 2.0 - 1.2}]
    set dev($name,ring_bottom) [expr {$y - $half_h + 0.085}]
    for {set k 0} {$k < $n} {incr k} {
        set dev($name,$k) [expr {$x + ($k - ($n - 1) / 2.0) * 0.83}]
    }
    # series joints, alternately at the top and the bottom heads
    for {set k 0} {$k < $n - 1} {incr k} {
        set yj [expr {$k % 2 == 0 ? $y + $l / 2.0 + 1.6 : $y - $l / 2.0 - 1.6}]
        hwire m1 $yj $dev($name,$k) $dev($name,[expr {$k + 1}]) 0.25
    }
    set dev($name,first) $dev($name,0)
    set dev($name,last) $dev($name,[expr {$n - 1}])
}

resistor xrrst 0.2 $size(xrrst)
resistor xrcp [expr {$dev(xrrst,right) + 0.4}] $size(xota.xrcp)
resistor xrcn [expr {$dev(xrcp,right) + 0.4}] $size(xota.xrcn)

# --------------------------------------------------------------------------
# folding sinks and their bias units, two matched rows

set x_sink {5.0 14.43 23.86 33.29 42.72}
set row1 {xnsink11 xnsink21 xnsink12 xnsink22 xnleg3}
set row2 {xnsink23 xnsink13 xnsink24 xnsink14 xnbn}
foreach name $row1 x $x_sink { nfet $name $x $y_n1 $size(xota.$name) ; tie $name L }
foreach name $row2 x $x_sink { nfet $name $x $y_n2 $size(xota.$name) ; tie $name L }

# vbn on every sink gate
set gate_left [expr {[lindex $x_sink 0] - 3.98}]
set gate_right [expr {[lindex $x_sink end] + 3.98}]
rect m1 $gate_left [expr {$dev(xnsink11,Gt) - 0.115}] $gate_right [expr {$dev(xnsink23,Gb) + 0.115}]
gate_line $dev(xnsink23,Gt) $gate_left $gate_right
rect m1 [expr {$dev(xnbn,R) - 0.115}] $dev(xnbn,y) [expr {$dev(xnbn,R) + 0.115}] [expr {$dev(xnbn,Gt) + 0.115}]
rect m1 [expr {$gate_right - 0.2}] [expr {$dev(xnbn,Gt) - 0.115}] [expr {$dev(xnbn,R) + 0.115}] [expr {$dev(xnbn,Gt) + 0.115}]

# folding nodes
set x_fold1 31.5
set x_fold2 32.5
set f1 [expr {$y_n1 + 0.3}]
set f2 [expr {$y_n1 - 0.3}]
hwire m2 $f1 $dev(xnsink11,R) $x_fold1
hwire m2 $f2 $dev(xnsink21,R) $dev(xnsink22,R)
foreach name {xnsink11 xnsink12} { via1 $dev($name,R) $f1 }
foreach name {xnsink21 xnsink22} { via1 $dev($name,R) $f2 }
via2 $x_fold1 $f1
via2 $x_fold2 $f2
set f1 [expr {$y_n2 + 0.3}]
set f2 [expr {$y_n2 - 0.3}]
hwire m2 $f1 $dev(xnsink13,R) $dev(xnsink14,R)
hwire m2 $f2 $dev(xnsink23,R) $x_fold2
foreach name {xnsink13 xnsink14} { via1 $dev($name,R) $f1 }
foreach name {xnsink23 xnsink24} { via1 $dev($name,R) $f2 }
via2 $x_fold1 $f1
via2 $x_fold2 $f2

# --------------------------------------------------------------------------
# PMOS row in one vdd well: bias legs, tail units, mirror and cascodes

set names {xpleg1 xptail1 xptail2 xptail3 xpbias xptail4 xptail5 xptail6 xpleg2}
set x 2.0
set last_l {}
foreach name $names {
    set l [dict get $size(xota.$name) l]
    if {$last_l ne ""} { set x [expr {$x + [abut $last_l $l]}] }
    pfet $name $x $y_p $size(xota.$name)
    tie $name L
    set last_l $l
}
foreach name {xptop1 xpcas1 xpcr xpcas2 xptop2} extra {{glc 0 grc 0} {} {} {} {glc 0}} {
    set l [dict get $size(xota.$name) l]
    set x [expr {$x + [abut $last_l $l]}]
    pfet_lvt $name $x $y_p $size(xota.$name) $extra
    set last_l $l
}
tie xptop1 L
tie xptop2 R

# ib on the unit gates, and the diode of the bias unit
gate_line $dev(xpleg1,Gt) [expr {$dev(xpleg1,x) - 0.98}] [expr {$dev(xpleg2,x) + 0.98}]
rect m1 [expr {$dev(xpbias,R) - 0.115}] [expr {$y_p + 1.8}] [expr {$dev(xpbias,R) + 0.115}] $dev(xpbias,Gt)
rect m1 [expr {$dev(xpbias,x) + 0.9}] [expr {$dev(xpbias,Gt) - 0.115}] [expr {$dev(xpbias,R) + 0.115}] [expr {$dev(xpbias,Gt) + 0.115}]

# vcp on the cascode gates and the cascode bias diode
gate_line $dev(xpcas1,Gt) [expr {$dev(xpcas1,x) - 0.48}] [expr {$dev(xpcas2,x) + 0.48}]
rect m1 [expr {$dev(xpcr,L) - 0.115}] [expr {$y_p + 1.8}] [expr {$dev(xpcr,x) - 0.3}] $dev(xpcr,Gt)

# mirror sources to the cascodes
gate_line $y_p $dev(xptop1,R) $dev(xpcas1,L)
gate_line $y_p $dev(xpcas2,R) $dev(xptop2,L)

# tail
set y_tail [expr {$y_p + 0.9}]
hwire m2 $y_tail $dev(xptail1,R) $dev(xptail6,R)
foreach name {xptail1 xptail2 xptail3 xptail4 xptail5 xptail6} { via1 $dev($name,R) $y_tail }

# vbn from the sink rows to the left bias leg
vwire m2 $dev(xpleg1,R) $dev(xnsink23,Gt) [expr {$y_p - 1.0}]
via1 $dev(xpleg1,R) $dev(xnsink23,Gt)
via1 $dev(xpleg1,R) [expr {$y_p - 1.0}]

# vcn from the right bias leg
set x_vcn 33.5
set y_vcn [expr {$y_p + 1.5}]
hwire m2 $y_vcn $dev(xpleg2,R) $x_vcn
via1 $dev(xpleg2,R) $y_vcn
via2 $x_vcn $y_vcn

# mirror gate line
set y_mirror [expr {$y_p + 1.02}]
hwire m2 $y_mirror $dev(xptop1,x) $dev(xptop2,x)
via1 $dev(xptop1,x) $y_mirror
via1 $dev(xptop2,x) $y_mirror
via1 $dev(xpcas2,L) $y_mirror

# vcp from the sink row
set x_vcp $dev(xnleg3,R)
set y_vcp [expr {$y_p - 1.5}]
stack13 $x_vcp $y_n1
vwire m3 $x_vcp $y_n1 $y_vcp 0.3
hwire m2 $y_vcp $dev(xpcr,L) $x_vcp
via1 $dev(xpcr,L) $y_vcp
via2 $x_vcp $y_vcp

# out and srcp
set x_out $dev(xpcas1,R)
stack13 $x_out [expr {$y_p + 0.3}]
set x_srcp $dev(xpcr,R)
stack13 $x_srcp [expr {$y_p - 0.3}]

# --------------------------------------------------------------------------
# input pair, interdigitated with a dummy at each end, in its own tail well

# Each input device is two fingers of half its width, in the order A B B A.
set l_in [dict get $size(xota.xpin1) l]
set finger [list w [expr {[dict get $size(xota.xpin1) w] / 2.0}] l $l_in]
set x 3.0
foreach name {xdummy1 xpin1a xpin2a xpin2b xpin1b xdummy2} {
    pfet_lvt $name $x $y_in $finger
    set x [expr {$x + [abut $l_in $l_in]}]
}
tie xpin1a L
tie xpin2a R
tie xpin2b L
tie xpin1b R

# dummies: gate, source and drain all on the tail well
foreach name {xdummy1 xdummy2} {
    tie $name L
    tie $name R
    foreach g {Gt Gb} {
        set yr [expr {$dev($name,$g) > $y_in ? $y_in + $dev($name,ry) - 0.1 : $y_in - $dev($name,ry) + 0.1}]
        rect li [expr {$dev($name,x) - 0.1}] $dev($name,$g) [expr {$dev($name,x) + 0.1}] $yr
    }
}

# inm on the A gates, vref on the B gates
set y_inm_gate $dev(xpin1a,Gt)
hwire m2 $y_inm_gate $dev(xpin1a,x) $dev(xpin1b,x)
via1 $dev(xpin1a,x) $y_inm_gate
via1 $dev(xpin1b,x) $y_inm_gate
gate_line $dev(xpin2a,Gb) [expr {$dev(xpin2a,x) - 1.98}] [expr {$dev(xpin2b,x) + 1.98}]

# NMOS cascodes and their bias diode
set l_cas [dict get $size(xota.xncas1) l]
set x [expr {$dev(xdummy2,x) + $dev(xdummy2,rx) + 1.05 + $l_cas / 2.0 + 0.8}]
nfet xncas1 $x $y_in $size(xota.xncas1)
set x [expr {$x + [abut $l_cas $l_cas]}]
nfet xncr $x $y_in $size(xota.xncr)
set x [expr {$x + [abut $l_cas $l_cas]}]
nfet xncas2 $x $y_in $size(xota.xncas2)
gate_line $dev(xncas1,Gt) [expr {$x_vcn - 0.2}] [expr {$dev(xncas2,x) + 1.48}]
rect m1 [expr {$dev(xncr,L) - 0.115}] [expr {$y_in + $dev(xncr,w) / 2.0 - 0.1}] [expr {$dev(xncr,L) + 0.2}] $dev(xncr,Gt)
via1 $x_vcn $dev(xncas1,Gt)
via2 $x_vcn $dev(xncas1,Gt)
vwire m3 $x_vcn $y_vcn $dev(xncas1,Gt) 0.3

# folding nodes across the pair and into the cascodes
set f1 [expr {$y_in + 3.0}]
set f2 [expr {$y_in - 3.0}]
hwire m2 $f1 $dev(xpin1a,R) $dev(xncas1,L)
hwire m2 $f2 $dev(xpin2a,L) $dev(xncas2,R)
foreach p [list $dev(xpin1a,R) $dev(xpin1b,L) $dev(xncas1,L)] { via1 $p $f1 }
foreach p [list $dev(xpin2a,L) $dev(xpin2b,R) $dev(xncas2,R)] { via1 $p $f2 }
via2 $x_fold1 $f1
via2 $x_fold2 $f2
vwire m3 $x_fold1 [expr {$y_n1 + 0.3}] $f1 0.3
vwire m3 $x_fold2 [expr {$y_n1 - 0.3}] $f2 0.3

# out and mirror up from the PMOS cascodes
hwire m2 $y_in $x_out $dev(xncas1,R)
via1 $dev(xncas1,R) $y_in
via2 $x_out $y_in
vwire m3 $x_out [expr {$y_p + 0.3}] $y_in 0.3
set x_mirror $dev(xncas2,L)
stack13 $x_mirror $y_in
via2 $x_mirror $y_mirror
vwire m3 $x_mirror $y_mirror $y_in 0.3

# srcn down to its resistor
set x_srcn $dev(xncr,R)
stack13 $x_srcn [expr {$y_in - 1.0}]

# tail from the PMOS row to the pair's well ring
set x_tail 17.3
set y_tail_ring [expr {$y_in - $dev(xpin2a,ry) + 0.085}]
stack03 $x_tail $y_tail_ring
via2 $x_tail $y_tail
vwire m3 $x_tail $y_tail $y_tail_ring 0.3

# --------------------------------------------------------------------------
# resistor terminals

# fb and rmid from the reset resistor
set x_fb $dev(xrrst,first)
set x_rmid 2.78
stack13 $x_fb $dev(xrrst,bottom)
vwire m3 $x_fb $dev(xrrst,bottom) [expr {$y_cint_bottom + 0.5}] 0.3
via1 $dev(xrrst,last) $dev(xrrst,top)
hwire m2 $dev(xrrst,top) $x_rmid $dev(xrrst,last)
via2 $x_rmid $dev(xrrst,top)
vwire m3 $x_rmid $dev(xrrst,top) $y_ts 0.3

# srcp: cascode bias resistor to vdd
via1 $dev(xrcp,last) $dev(xrcp,top)
hwire m2 $dev(xrcp,top) $dev(xrcp,last) $x_srcp
via2 $x_srcp $dev(xrcp,top)
vwire m3 $x_srcp $dev(xrcp,top) [expr {$y_p - 0.3}] 0.3
set y_rcp_vdd [expr {$dev(xrcp,bottom) - 0.6}]
via1 $dev(xrcp,first) $y_rcp_vdd
hwire m2 $y_rcp_vdd $dev(xrcp,first) $x_vdd
via2 $x_vdd $y_rcp_vdd

# srcn: cascode bias resistor to vss, whose far end goes to its own ring
via1 $dev(xrcn,last) $dev(xrcn,top)
hwire m2 $dev(xrcn,top) $x_srcn $dev(xrcn,last)
via2 $x_srcn $dev(xrcn,top)
vwire m3 $x_srcn $dev(xrcn,top) [expr {$y_in - 1.0}] 0.3
mcon $dev(xrcn,first) $dev(xrcn,ring_bottom)
vwire m1 $dev(xrcn,first) $dev(xrcn,ring_bottom) $dev(xrcn,bottom) 0.25

# --------------------------------------------------------------------------
# T-switches inside a substrate guard ring, each inner PMOS in its own vref well

set x_inm 12.0
set x_vref 14.0

nfet xtsrst_xnout 3.0 $y_ts $size(xtsrst.xnout)
nfet xtsrst_xntie [expr {3.0 + [abut 0.15 0.15]}] $y_ts $size(xtsrst.xntie) {glc 0}
pfet_lvt xtsrst_xpin 7.21 $y_ts $size(xtsrst.xpin)
pfet_lvt xtspkt_xpin 14.0 $y_ts $size(xtspkt.xpin)
nfet xtspkt_xntie 16.63 $y_ts $size(xtspkt.xntie) {grc 0}
nfet xtspkt_xnout [expr {16.63 + [abut 0.15 0.15]}] $y_ts $size(xtspkt.xnout)

# midpoints
gate_line $y_ts $dev(xtsrst_xnout,R) $dev(xtsrst_xntie,L)
gate_line $y_ts $dev(xtspkt_xntie,R) $dev(xtspkt_xnout,L)
set x_mid_r [expr {($dev(xtsrst_xnout,R) + $dev(xtsrst_xntie,L)) / 2.0}]
set x_mid_p [expr {($dev(xtspkt_xntie,R) + $dev(xtspkt_xnout,L)) / 2.0}]
via1 $x_mid_r $y_ts
via1 $dev(xtsrst_xpin,L) $y_ts
hwire m2 $y_ts $x_mid_r $dev(xtsrst_xpin,L)
via1 $x_mid_p $y_ts
via1 $dev(xtspkt_xpin,R) $y_ts
hwire m2 $y_ts $dev(xtspkt_xpin,R) $x_mid_p

# inner devices onto inm
via1 $dev(xtsrst_xpin,R) $y_ts
via1 $dev(xtspkt_xpin,L) $y_ts
hwire m2 $y_ts $dev(xtsrst_xpin,R) $dev(xtspkt_xpin,L)
via2 $x_inm $y_ts
via2 $x_inm $y_inm_gate
# inm onto metal4 below the gate tracks
set y_inm_via 67.2
vwire m3 $x_inm $y_inm_gate $y_inm_via 0.3
via3 $x_inm $y_inm_via

# vref: midpoint ties to the inner wells, wells to the vref column
foreach {tie_strip pin} [list $dev(xtsrst_xntie,R) xtsrst_xpin $dev(xtspkt_xntie,L) xtspkt_xpin] {
    set x_ring [expr {$tie_strip < $dev($pin,x) ? $dev($pin,x) - $dev($pin,rx) + 0.085 : $dev($pin,x) + $dev($pin,rx) - 0.085}]
    mcon $x_ring $y_ts
    gate_line $y_ts $tie_strip $x_ring
}
set y_vref [expr {$y_ts - $dev(xtspkt_xpin,ry) + 0.085}]
stack03 $x_vref $y_vref
stack02 $dev(xtsrst_xpin,x) $y_vref
vwire m3 $x_vref $dev(xpin2a,Gb) $y_vref 0.3
via1 $x_vref $dev(xpin2a,Gb)
via2 $x_vref $dev(xpin2a,Gb)

# rmid
stack13 $dev(xtsrst_xnout,L) $y_ts
hwire m2 $y_ts $x_rmid $dev(xtsrst_xnout,L)

# substrate guard ring around the switches and inm up to Cint, sized to its contact centers
set x_guard_left 0.285
set x_guard_right 25.115
set y_guard_bottom [expr {$y_ts - 2.48}]
set y_guard_top [expr {$y_cint_bottom - 0.55}]
set x [expr {($x_guard_left + $x_guard_right) / 2.0}]
set y [expr {($y_guard_bottom + $y_guard_top) / 2.0}]
box values ${x}um ${y}um ${x}um ${y}um
sky130::guard_ring [expr {$x_guard_right - $x_guard_left}] [expr {$y_guard_top - $y_guard_bottom}] [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub guard_sub_type psub full_metal 1}]
# The ring fills its inside with p-well, which the inner devices' n-wells must not overlap.
box values 0um [expr {$y_guard_bottom - 0.5}]um [expr {$x_guard_right + 1.0}]um [expr {$y_guard_top + 0.5}]um
erase pwell

# switch NMOS rings to the guard ring
set y_sub [expr {$y_ts - 0.9}]
mcon $x_guard_left $y_sub
mcon [expr {$dev(xtsrst_xnout,x) - $dev(xtsrst_xnout,rx) + 0.085}] $y_sub
gate_line $y_sub $x_guard_left [expr {$dev(xtsrst_xnout,x) - $dev(xtsrst_xnout,rx) + 0.085}]
mcon $x_guard_right $y_sub
mcon [expr {$dev(xtspkt_xnout,x) + $dev(xtspkt_xnout,rx) - 0.085}] $y_sub
gate_line $y_sub [expr {$dev(xtspkt_xnout,x) + $dev(xtspkt_xnout,rx) - 0.085}] $x_guard_right

# --------------------------------------------------------------------------
# top-plate precharge pair

# The PMOS sits higher than the NMOS so that its tall well keeps 1.27 um from the
# input pair's tail well below it. Its bottom edge stays put as its width changes.
set y_ppre [expr {$y_ts + 0.835 + ($dev_w_ppre - 3.6) / 2.0}]
nfet xnpre 28.0 $y_ts $size(xnpre)
pfet xppre 31.0 $y_ppre $size(xppre)

# packet top plate, kept on metal2 below the gate tracks up to its metal4 column
set x_top 27.0
via1 $dev(xtspkt_xnout,R) $y_ts
hwire m2 $y_ts $dev(xtspkt_xnout,R) $dev(xnpre,L)
via2 $x_top $y_ts
via3 $x_top $y_ts
# The stacked via's metal3 pad alone is under the minimum area, so it is widened.
hwire m3 $y_ts [expr {$x_top - 0.4}] [expr {$x_top + 0.4}] 0.38
via1v $dev(xnpre,L) $y_ts
set y_top_jog 67.0
via1v $dev(xppre,R) $y_top_jog
vwire m2 $x_top $y_ts $y_top_jog
hwire m2 $y_top_jog $x_top $dev(xppre,R)

# vref to the precharge sources
hwire m2 $y_vref $dev(xtsrst_xpin,x) $dev(xnpre,R)
vwire m2 $dev(xnpre,R) $y_vref $dev(xnpre,y)
via1v $dev(xnpre,R) $dev(xnpre,y)
gate_line $dev(xnpre,y) $dev(xnpre,R) $dev(xppre,L)

# --------------------------------------------------------------------------
# gate buffers, far from inm

set buffers {pre1 pre2 pkt1 pkt2 tp rst1 rst2 tr}
set instances {xppre1 xnpre1 xppre2 xnpre2 xppkt1 xnpkt1 xppkt2 xnpkt2 xtspkt.xpinv xtspkt.xninv
    xprst1 xnrst1 xprst2 xnrst2 xtsrst.xpinv xtsrst.xninv}
set y_link [snap5 [expr {($y_buf_n + $y_buf_p) / 2.0}]]
set pull_ups {}
set x 34.475
foreach name $buffers {pmos nmos} $instances {
    nfet ${name}_n $x $y_buf_n $size($nmos)
    tie ${name}_n L
    via1 $dev(${name}_n,R) $y_buf_n
    # The long pull-ups of the switch drivers do not fit the row pitch, so
    # they go to a row of their own above the tracks, and their columns here
    # hold the NMOS alone.
    if {[dict get $size($pmos) l] > 0.5} {
        lappend pull_ups $name $pmos
        rect m1 [expr {$x - 0.145}] $dev(${name}_n,Gt) [expr {$x + 0.145}] $y_link
    } else {
        pfet ${name}_p $x $y_buf_p $size($pmos)
        tie ${name}_p L
        # gate from the NMOS top contact to the PMOS bottom contact
        rect m1 [expr {$x - 0.145}] $dev(${name}_n,Gt) [expr {$x + 0.145}] $dev(${name}_p,Gb)
        via1 $dev(${name}_p,R) $y_buf_p
    }
    # output from drain to drain
    vwire m2 $dev(${name}_n,R) $y_buf_n $y_buf_p
    set x [expr {$x + [abut 0.15 0.15]}]
}

# PMOS groups either side of the tp column: one well, rings joined on metal1
set y_well_half [expr {$dev(pkt2_p,ry) + 0.18}]
rect nwell [expr {$dev(pkt2_p,x) + $dev(pkt2_p,rx)}] [expr {$y_buf_p - $y_well_half}] [expr {$dev(rst1_p,x) - $dev(rst1_p,rx)}] [expr {$y_buf_p + $y_well_half}]
set x_left_ring [expr {$dev(pkt2_p,x) + $dev(pkt2_p,rx) - 0.085}]
set x_right_ring [expr {$dev(rst1_p,x) - $dev(rst1_p,rx) + 0.085}]
mcon $x_left_ring $y_buf_p
mcon $x_right_ring $y_buf_p
gate_line $y_buf_p $x_left_ring $x_right_ring

# chain links between neighbours
# The via sits left of the gate, clear of the buffer's own output.
foreach {from to} {pre1 pre2 pkt1 pkt2 pkt2 tp rst1 rst2 rst2 tr} {
    set x_via [expr {$dev(${to}_n,x) - 0.25}]
    via1 $x_via $y_link
    rect m1 $x_via [expr {$y_link - 0.16}] $dev(${to}_n,x) [expr {$y_link + 0.16}]
    hwire m2 $y_link $dev(${from}_p,R) $x_via
}

# preb straight across into the bottom gate contact of the precharge PMOS
via1 $dev(xppre,x) $dev(xppre,Gb)
hwire m2 $dev(xppre,Gb) $dev(xppre,x) $dev(pre1_n,R)

# Each drive leaves its buffer upwards and runs on its own track above the rows.
proc channel {from_x y to_x} {
    global y_buf_p
    vwire m2 $from_x $y_buf_p $y
    hwire m2 $y $to_x $from_x
}
# switch drives
set y_pkt_on 69.1
set y_onb_p 69.7
set y_rst_on 70.3
set y_onb_r 70.9

# pre_on comes in on metal3 below the precharge pair and into the NMOS bottom
# contact. As a track above, it ran beside the top plate's wiring and coupled far
# more onto the floating plate than preb does, so each precharge opening left
# charge on the plate that the next packet carried into inm.
set y_pre_on 64.0
via2 $dev(pre2_n,R) $y_pre_on
hwire m3 $y_pre_on $dev(xnpre,x) $dev(pre2_n,R) 0.3
stack13 $dev(xnpre,x) $y_pre_on
gate_stub xnpre Gb $y_pre_on

channel $dev(pkt2_n,R) $y_pkt_on $dev(xtspkt_xnout,x)
channel $dev(tp_n,R) $y_onb_p [expr {$x_vref + 1.3}]
channel $dev(rst2_n,R) $y_rst_on 2.2
channel $dev(tr_n,R) $y_onb_r 1.6

# pull-up row, in its own vdd well
set y_pull_up 74.0
set x 36.0
foreach {name pmos} $pull_ups {
    set l [dict get $size($pmos) l]
    pfet ${name}_p $x $y_pull_up $size($pmos)
    tie ${name}_p L
    set x [expr {$x + [abut $l $l]}]
}

# gates from the on tracks and drains to the onb tracks, across the other tracks on metal3
foreach {name y_on y_onb} [list tp $y_pkt_on $y_onb_p tr $y_rst_on $y_onb_r] {
    stack13 $dev(${name}_p,x) $dev(${name}_p,Gb)
    vwire m3 $dev(${name}_p,x) $y_on $dev(${name}_p,Gb) 0.3
    via2 $dev(${name}_p,x) $y_on
    stack13 $dev(${name}_p,R) $y_pull_up
    vwire m3 $dev(${name}_p,R) $y_onb $y_pull_up 0.3
    via2 $dev(${name}_p,R) $y_onb
}

# packet switch gates
set y_gate_stub 67.0
gate_stub xtspkt_xnout Gt $y_gate_stub
via1 $dev(xtspkt_xnout,x) $y_gate_stub
vwire m2 $dev(xtspkt_xnout,x) $y_gate_stub $y_pkt_on
gate_stub xtspkt_xpin Gt $y_gate_stub
gate_stub xtspkt_xntie Gt $y_gate_stub
gate_line $y_gate_stub $dev(xtspkt_xpin,x) $dev(xtspkt_xntie,x)
via1 [expr {$x_vref + 1.3}] $y_gate_stub
vwire m2 [expr {$x_vref + 1.3}] $y_gate_stub $y_onb_p

# reset switch gates: onb_r from above, rst_on into the outer device's bottom contact
gate_stub xtsrst_xpin Gt $y_gate_stub
gate_stub xtsrst_xntie Gt $y_gate_stub
gate_line $y_gate_stub 1.6 $dev(xtsrst_xpin,x)
via1 1.6 $y_gate_stub
vwire m2 1.6 $y_gate_stub $y_onb_r
set y_rst_stub 64.8
gate_stub xtsrst_xnout Gb $y_rst_stub
via1 $dev(xtsrst_xnout,x) $y_rst_stub
vwire m2 2.2 $y_rst_stub $y_rst_on
hwire m2 $y_rst_stub 2.2 $dev(xtsrst_xnout,x)

# --------------------------------------------------------------------------
# shields between the gate tracks and the inm and top wiring, on the substrate ring

# Magic counts sidewall coupling on one metal up to 8 um apart, so the tracks
# saw the metal2 of inm and top 4 um below them. A metal2 band under the tracks
# blocks it, and a metal3 plate over them covers the metal4 crossings and the
# lower edge of Cint. The plate stays 1.34 um from every MIM cap (capm.11).
set y_band_bottom 67.45
set y_band_top 68.75
set y_band_tie 68.1
rect m2 7.0 $y_band_bottom [expr {$x_vref + 0.2}] $y_band_top
rect m2 [expr {$dev(xtspkt_xnout,x) + 0.4}] $y_band_bottom [expr {$dev(xppre,R) + 0.4}] $y_band_top
stack02 $x_guard_right $y_band_tie
rect m3 1.6 [expr {$y_inm_via + 0.6}] [expr {$x_top + 3.0}] [expr {$y_cint_bottom - 1.2}]
rect m3 [expr {$x_top - 1.4}] [expr {$y_ts + 0.65}] [expr {$x_top + 3.0}] [expr {$y_cint_bottom + 0.7}]
via2 10.0 $y_band_tie
via2 [expr {$x_top - 1.0}] $y_band_tie

# --------------------------------------------------------------------------
# capacitors, all in one orientation

set cint_half_w 12.035
set cint_half_h 11.305
set x_cint [expr {0.2 + $cint_half_w}]
set y_cint [expr {$y_cint_bottom + $cint_half_h}]
place xcint ${pdk}cap_mim_m3_1 $x_cint $y_cint [list w [dict get $size(xcint) w] l [dict get $size(xcint) l]]
# inm reaches the top plate from below, outside the bottom plate
vwire m4 $x_inm $y_inm_via [expr {$y_cint - 10.5}] 0.4

set x_cp 28.0
set y_cpa 76.2
set y_cpb 80.92
place xcpa ${pdk}cap_mim_m3_1 $x_cp $y_cpa [list w [dict get $size(xcpa) w] l [dict get $size(xcpa) l]]
place xcpb ${pdk}cap_mim_m3_1 $x_cp $y_cpb [list w [dict get $size(xcpb) w] l [dict get $size(xcpb) l]]
# shared top plate between the pair, taken down to the precharge column
rect m4 [expr {$x_cp - 1.2}] [expr {$y_cpa + 0.8}] [expr {$x_cp - 0.2}] [expr {$y_cpb - 0.8}]
vwire m4 $x_top $y_ts [expr {$y_cpa - 0.8}] 0.4
rect m4 $x_top [expr {$y_cpa - 1.0}] [expr {$x_cp - 0.2}] [expr {$y_cpa - 0.6}]

# --------------------------------------------------------------------------
# supplies

vwire m3 $x_vdd 0.2 [expr {$y_pull_up + 0.4}] 0.3
vwire m3 $x_vss 0.2 $y_cint_bottom 0.3

proc to_rail {x y rail} {
    stack02 $x $y
    hwire m2 $y $x $rail
    via2 $rail $y
}
to_rail [expr {$dev(xrcn,right) - 0.085}] $dev(xrcn,y) $x_vss
to_rail [expr {[lindex $x_sink end] + 4.715}] $y_n1 $x_vss
to_rail [expr {$dev(xptop2,x) + $dev(xptop2,rx) - 0.085}] $y_p $x_vdd
to_rail [expr {$dev(xncas2,x) + $dev(xncas2,rx) - 0.085}] $y_in $x_vss
to_rail [expr {$dev(tr_n,x) + $dev(tr_n,rx) - 0.085}] $y_buf_n $x_vss
to_rail [expr {$dev(tr_p,x) + $dev(tr_p,rx) - 0.085}] $y_pull_up $x_vdd

# The buffer PMOS ring reaches vdd on metal1, under the outputs of the tr column.
set x_ring [expr {$dev(rst2_p,x) + $dev(rst2_p,rx) - 0.085}]
mcon $x_ring $y_buf_p
gate_line $y_buf_p $x_ring $x_vdd
stack13 $x_vdd $y_buf_p

# guard ring and precharge wells to the buffer rings
set x_buf_ring [expr {$dev(pre1_n,x) - $dev(pre1_n,rx) + 0.085}]
set y_bottom_tie [expr {$y_guard_bottom + 0.085}]
mcon $x_guard_right $y_bottom_tie
mcon $x_buf_ring $y_bottom_tie
gate_line $y_bottom_tie $x_guard_right $x_buf_ring
set y_well 65.5
mcon $x_guard_right $y_well
mcon [expr {$dev(xnpre,x) - $dev(xnpre,rx) + 0.085}] $y_well
gate_line $y_well $x_guard_right [expr {$dev(xnpre,x) - $dev(xnpre,rx) + 0.085}]
mcon [expr {$dev(xppre,x) + $dev(xppre,rx) - 0.085}] $y_well
mcon [expr {$dev(pre1_p,x) - $dev(pre1_p,rx) + 0.085}] $y_well
gate_line $y_well [expr {$dev(xppre,x) + $dev(xppre,rx) - 0.085}] [expr {$dev(pre1_p,x) - $dev(pre1_p,rx) + 0.085}]

# --------------------------------------------------------------------------
# ports, in the schematic's order

label_port vdd m3 $x_vdd 10.0 1
label_port vss m3 $x_vss 10.0 2
label_port vref m3 $x_vref 50.0 3
label_port inm m4 $x_cint $y_cint 4
label_port out m3 $x_out [expr {($y_p + $y_in) / 2.0}] 5
label_port fb m4 [expr {$x_cint + 11.775}] $y_cint 6
label_port rst m1 $dev(rst1_n,x) $y_link 7
label_port pkt m1 $dev(pkt1_n,x) $y_link 8
label_port pre m1 $dev(pre1_n,x) $y_link 9
label_port bot_a m4 [expr {$x_cp + 2.20}] $y_cpa 10
label_port bot_b m4 [expr {$x_cp + 2.20}] $y_cpb 11
label_port ib_ota m1 $dev(xpbias,x) $dev(xpbias,Gt) 12

select top cell
puts "bounding box [box values]"
drc catchup
puts "magic drc errors [drc listall count total]"
if {[info exists env(LAYOUT_DRC_REPORT)]} {
    foreach {why boxes} [drc listall why] {
        foreach b [lrange $boxes 0 40] { puts "DRC: $why :: $b" }
        puts "DRC: $why :: [llength $boxes] in all"
    }
}
writeall force
gds write radmote_core.gds
quit -noprompt
