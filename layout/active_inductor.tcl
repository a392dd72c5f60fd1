# Active inductor (xschem/active_inductor.sch) drawn with Magic's sky130 device
# generators and straight metal. From /work/main:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/active_inductor.tcl
# writes build/layout/active_inductor.gds.
#
# Floor plan, bottom to top: RF2 (two segments in one guard ring); bottom
# tracks (vc n2 n2f vss); MVC MN2D MJ2 under M1; M1; M3 with M2 (deep
# n-well) on its right; channel (vc); tau row: CPT over M3, x's verticals
# through its bottom plate, and RTAU over M2, its xg end on M2's gate
# vertical; MJ1 rows in an n-well of their own (vwj1); MPU2 MPU3 MP0 in
# theirs (vdd); top tracks (vdd pg n2 vc ibias); RF1 (two segments). The
# right column, bottom up: the MIMs CT and CC on the lx vertical, then the
# MOS capacitors CF2 and CVC (gates n2f and vc on the right edge, down to
# the bottom tracks and up to the top ones, their vss on an m2 spine down to
# the rail) and CF1 (n-well of its own on vdd, under the top tracks).
# Metal: m1 in devices, m2 across (straps, tracks), m3 up and down, m4 to
# the MIM top plates.

# ---- Sizes: total W (um) over nf fingers, L (um), as in the schematic
set S(M1)   {w 300 l 0.15 nf 60 type nfet_01v8_lvt}
set S(M3)   {w 80  l 0.5  nf 16 type nfet_01v8}
set S(M2)   {w 10  l 0.15 nf 2  type nfet_01v8_lvt}
set S(MJ1)  {w 408 l 1    nf 48 type pfet_01v8_lvt}
set S(MP0)  {w 34  l 1    nf 4  type pfet_01v8_lvt}
set S(MPU2) {w 17  l 1    nf 2  type pfet_01v8_lvt}
set S(MPU3) {w 8.5 l 1    nf 1  type pfet_01v8_lvt}
set S(MN2D) {w 2   l 2    nf 1  type nfet_01v8}
set S(MJ2)  {w 2   l 2    nf 1  type nfet_01v8}
set S(MVC)  {w 0.5 l 2    nf 1  type nfet_01v8}
# MOS capacitors (source, drain and body on one net)
set S(CF1)  {w 592    l 0.5 nf 37 type pfet_01v8_lvt}
set S(CF2)  {w 127.4  l 2 nf 13 type nfet_01v8}
set S(CVC)  {w 207    l 1 nf 23 type nfet_01v8}
# cap_mim_m3_1 W L (um)
set C(CT)  {12 12}
set C(CC)  {30 30}
set C(CPT) {19 19}
# res_high_po W L (um) and segments in series (the schematic's L over
# segments each; LVS merges them)
set R(RF1)  {0.35 98 2}
set R(RF2)  {0.35 98 2}
set R(RTAU) {5.73 2 1}

# ---- Layout choices
set J1ROWS 2     ;# MJ1 in rows of nf/J1ROWS fingers
set DUM 1        ;# dummy fingers at each end of M1 and M2
set BAND 0.6     ;# strap height over the fingers: the strap couples to the
                 ;# gates and the other terminal's contacts under it
set TP 0.8       ;# track pitch (m2 tracks, 0.4 wide)
set DNM 1.8      ;# M2's guard ring centre to its deep n-well edge
set NWE 0.265    ;# a pfet's n-well edge past its guard ring centre (generator)
set NWS 1.27     ;# n-well to n-well (nwell.2a): J1's well (vwj1) apart from
                 ;# the mirror row's (vdd), since X's swing drives J1's
                 ;# drain-to-well junction into J1's well alone

# ---- Drawing helpers (um; 5 nm grid)
proc q {v} {expr {round($v*200.0)/200.0}}
proc r {layer x1 y1 x2 y2} {
    box values [q [expr {min($x1,$x2)}]]um [q [expr {min($y1,$y2)}]]um \
        [q [expr {max($x1,$x2)}]]um [q [expr {max($y1,$y2)}]]um
    paint $layer
}
# via areas at the kit's minimum, with the one-side extra enclosure
proc v1 {x y} {
    r m1 [expr {$x-.18}] [expr {$y-.13}] [expr {$x+.18}] [expr {$y+.13}]
    r m2 [expr {$x-.13}] [expr {$y-.18}] [expr {$x+.13}] [expr {$y+.18}]
    r via1 [expr {$x-.13}] [expr {$y-.13}] [expr {$x+.13}] [expr {$y+.13}]
}
proc v2 {x y} {
    r m2 [expr {$x-.14}] [expr {$y-.19}] [expr {$x+.14}] [expr {$y+.19}]
    r m3 [expr {$x-.2}] [expr {$y-.17}] [expr {$x+.2}] [expr {$y+.17}]
    r via2 [expr {$x-.14}] [expr {$y-.14}] [expr {$x+.14}] [expr {$y+.14}]
}
proc v3 {x y} {
    r m3 [expr {$x-.21}] [expr {$y-.2}] [expr {$x+.21}] [expr {$y+.2}]
    r m4 [expr {$x-.2}] [expr {$y-.2}] [expr {$x+.2}] [expr {$y+.2}]
    r via3 [expr {$x-.16}] [expr {$y-.16}] [expr {$x+.16}] [expr {$y+.16}]
}
# m1 to m3 at one point
proc v12 {x y} {v1 $x $y; v2 $x $y}
# vertical m3 wire, 0.4 wide
proc m3v {x y1 y2} {r m3 [expr {$x-.2}] $y1 [expr {$x+.2}] $y2}
# horizontal m2 track, 0.4 wide
proc m2h {y x1 x2} {r m2 $x1 [expr {$y-.2}] $x2 [expr {$y+.2}]}

# Centre of an instance's bounding box (every generated cell is symmetric).
proc centre {name} {
    select cell $name
    set b [box values]
    set u [magic::i2u 1]
    list [expr {([lindex $b 0]+[lindex $b 2])*$u/2}] [expr {([lindex $b 1]+[lindex $b 3])*$u/2}]
}
proc place {name x y} {
    lassign [centre $name] bx by
    set dx [q [expr {$x-$bx}]]
    set dy [q [expr {$y-$by}]]
    select cell $name
    if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    select clear
}
# Generate at a fresh spot: Magic refuses an identical cell on top of another.
set GEN 0
proc spot {} {incr ::GEN; box values [expr {$::GEN*300}]um -1000um [expr {$::GEN*300}]um -1000um}
proc fixed {name} {
    set u [magic::i2u 1]
    lmap v [cellname property [instance list celldef $name] FIXED_BBOX] {expr {$v*$u}}
}

# ---- MOSFET: generate NF(+2 DUM) fingers with guard ring (m1 on its top and
# bottom sides) and keep what the wiring needs in G(name).
proc mos {name spec {dum 0} {nfrow 0}} {
    global G
    set w [dict get $spec w]; set l [dict get $spec l]; set nf [dict get $spec nf]
    set wf [q [expr {double($w)/$nf}]]
    if {$nfrow > 0} {set nf $nfrow}
    if {$dum > 0 && $nf % 2} {error "$name: dummies need even nf (both ends source)"}
    set n [expr {$nf + 2*$dum}]
    set type sky130_fd_pr__[dict get $spec type]
    set p [sky130::${type}_defaults]
    dict set p w $wf; dict set p l $l; dict set p nf $n
    dict set p viagt 100; dict set p viagb 100
    spot
    magic::gencell sky130::$type $name {*}$p
    lassign [fixed $name] x1 y1 x2 y2
    # finger pitch as the generator draws it: gate (at least 0.185 when
    # fingered) plus 2 x 0.145 to the contact centres, half-gate on 5 nm
    set le [expr {($n > 1 && $l < 0.185) ? 0.185 : $l}]
    set pitch [expr {2*ceil($le*100 - 1e-6)/200.0 + 0.29}]
    set gtp [expr {[string match *pfet* $type] ? 0.32 : 0.275}]
    # the guard ring (FIXED_BBOX) must sit where these numbers put it
    if {abs($x2 - $n*$pitch/2.0 - 0.57) > 0.006 || abs($y2 - $wf/2.0 - $gtp - 0.51) > 0.006} {
        error "$name: generated geometry differs from the one this script assumes"
    }
    set G($name) [dict create n $n nf $nf dum $dum wf $wf l $l pitch $pitch \
        hx $x2 hy $y2 gtp $gtp alt [expr {$n > 1 && $l < 0.26}] \
        pw [expr {$l < 0.33 ? 0.29 : $l - 0.04}] cx 0 cy 0]
}
proc put {name x y} {
    global G
    place $name $x $y
    dict set G($name) cx [q $x]; dict set G($name) cy [q $y]
}
proc gv {name key} {global G; dict get $G($name) $key}
# x of contact column j (0..n) and of finger k (0..n-1)
proc col {name j} {expr {[gv $name cx] + ($j - [gv $name n]/2.0)*[gv $name pitch]}}
proc fin {name k} {expr {[gv $name cx] + ($k + 0.5 - [gv $name n]/2.0)*[gv $name pitch]}}
# y of the gate pads (side t or b) and of the guard ring sides
proc ypad {name s} {expr {[gv $name cy] + ($s eq "t" ? 1 : -1)*([gv $name wf]/2.0 + [gv $name gtp])}}
proc yring {name s} {expr {[gv $name cy] + ($s eq "t" ? 1 : -1)*[gv $name hy]}}
# x range of the real (not dummy) fingers' gate pads
proc xgates {name} {
    set d [gv $name dum]; set h [expr {[gv $name pw]/2.0}]
    list [expr {[fin $name $d] - $h}] [expr {[fin $name [expr {[gv $name n]-$d-1}]] + $h}]
}
# Source and drain columns; dummy columns go with the source.
proc cols {name which} {
    set d [gv $name dum]; set nf [gv $name nf]; set out {}
    for {set j 0} {$j <= [gv $name n]} {incr j} {
        set s [expr {$j < $d || $j > $d+$nf || ($j-$d) % 2 == 0}]
        if {($which eq "s") == $s} {lappend out $j}
    }
    return $out
}
# m2 strap across the fingers near the top (t) or bottom (b) end of the
# contacts, via1 on the source (s) or drain (d) columns; X1 X2 extend it.
proc yband {name side} {
    expr {[gv $name cy] + ($side eq "t" ? 1 : -1)*([gv $name wf]/2.0 - 0.2 - $::BAND/2.0)}
}
proc band {name which side {x1 {}} {x2 {}}} {
    set ya [expr {[yband $name $side] - $::BAND/2.0}]
    set yb [expr {$ya + $::BAND}]
    if {$x1 eq ""} {set x1 [expr {[col $name 0] - .2}]}
    if {$x2 eq ""} {set x2 [expr {[col $name [gv $name n]] + .2}]}
    r m2 $x1 $ya $x2 $yb
    foreach j [cols $name $which] {
        set x [col $name $j]
        r m1 [expr {$x-.13}] [expr {$ya-.05}] [expr {$x+.13}] [expr {$yb+.05}]
        r via1 [expr {$x-.13}] $ya [expr {$x+.13}] $yb
    }
}
# m1 bar joining the real fingers' gate pads on side S (t or b); as tall
# as a via1, and at least 0.4 long (m1 area)
proc gbar {name s} {
    lassign [xgates $name] xa xb
    set e [expr {max(0, (0.4 - ($xb - $xa))/2.0)}]
    set y [ypad $name $s]
    r m1 [expr {$xa-$e}] [expr {$y-.13}] [expr {$xb+$e}] [expr {$y+.13}]
}
# gate bars: the top one carries the gate; the bottom one too where the
# contacts alternate, or where a lone bottom pad is under the m1 minimum area
proc gates {name} {
    gbar $name t
    if {[gv $name alt] || [gv $name pw] < 0.4} {gbar $name b}
}
# Dummy gates to the guard ring (the ring is on the source net).
proc dummies {name} {
    set n [gv $name n]
    for {set k 0} {$k < [gv $name dum]} {incr k} {
        foreach f [list $k [expr {$n-1-$k}]] {
            foreach s {t b} {
                if {[gv $name alt] && (($f % 2 == 1) != ($s eq "t"))} continue
                set x [fin $name $f]; set h [expr {[gv $name pw]/2.0}]
                r m1 [expr {$x-$h}] [ypad $name $s] [expr {$x+$h}] [yring $name $s]
            }
        }
    }
}
# Via stacks m1->m3 on a guard ring side / gate bar, at x.
proc ringtap {name s x} {v12 $x [yring $name $s]}
proc gatetap {name s x} {v12 $x [ypad $name $s]}
# Positions at least SP apart within X1..X2, about every STEP, away from AVOID.
proc slots {x1 x2 step {avoid {}} {sp 1.0}} {
    set out {}
    set m [expr {max(1, int(($x2-$x1)/$step))}]
    for {set i 0} {$i <= $m} {incr i} {
        set x [q [expr {$x1 + ($x2-$x1)*$i/double($m)}]]
        set ok 1
        foreach a $avoid {if {abs($x-$a) < $sp} {set ok 0}}
        if {$ok} {lappend out $x; lappend avoid $x}
    }
    return $out
}

# ---- Passives
proc cap {name wl {mirror 0}} {
    global G
    lassign $wl w l
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w; dict set p l $l; dict set p wmax $w; dict set p lmax $l
    spot
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
    # mirrored: bottom-plate via3 strip on the left
    if {$mirror} {select cell $name; sideways; select clear}
    set G($name) [dict create w $w l $l hx [expr {$w/2.0 + .93}] hy [expr {$l/2.0 + .2}] \
        tx [expr {$mirror ? .73 : -.73}] cx 0 cy 0]
}
# top plate (m4) centre and half sizes
proc top {name} {
    list [expr {[gv $name cx] + [gv $name tx]}] [gv $name cy] \
        [expr {[gv $name w]/2.0 - .3}] [expr {[gv $name l]/2.0 - .3}]
}
proc res {name wln {nwell 0}} {
    global G
    lassign $wln w l nx
    set l [q [expr {double($l)/$nx}]]
    # the kit draws each width as its own device: 0.35 -> res_high_po_0p35
    set type sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    set p [sky130::${type}_defaults]
    dict set p l $l; dict set p nx $nx
    dict set p viagl 100; dict set p viagr 100; dict set p n_guard $nwell
    spot
    magic::gencell sky130::$type $name {*}$p
    select cell $name; clockwise 90; select clear
    lassign [fixed $name] x1 y1 x2 y2
    # lying along x: terminals at +-(l/2 + 1) (0.35 and 1.41 wide alike),
    # guard sides at +-hy in y; segments ay apart in y (0.35 wide: 0.83)
    if {$nx > 1 && abs($w - 0.35) > 0.001} {error "$name: folded only at 0.35 um"}
    set G($name) [dict create l $l nx $nx hy $x2 hl $y2 term [expr {$l/2.0 + 1.0}] ay 0.83 cx 0 cy 0]
}
# y of segment k (0 at the bottom) of a resistor
proc yseg {name k} {
    expr {[gv $name cy] + ($k - ([gv $name nx] - 1)/2.0)*[gv $name ay]}
}

# =====================================================================
# no stale GDS if this script stops
file mkdir build/layout
file delete build/layout/active_inductor.gds
load active_inductor

# ---- Generate
set nrow [expr {[dict get $S(MJ1) nf] / $J1ROWS}]
if {$nrow * $J1ROWS != [dict get $S(MJ1) nf]} {error "MJ1 nf must divide into $J1ROWS rows"}
for {set i 0} {$i < $J1ROWS} {incr i} {mos J1_$i $S(MJ1) 0 $nrow}
foreach d {MP0 MPU2 MPU3 M3 MN2D MJ2 MVC CF1 CF2 CVC} {mos $d $S($d)}
mos M1 $S(M1) $DUM
mos M2 $S(M2) $DUM
foreach c {CT CC} {cap $c $C($c)}
cap CPT $C(CPT) 1
res RF1 $R(RF1) 1
res RF2 $R(RF2)
res RTAU $R(RTAU)

# ---- Columns (x)
set xs_n2 1.5                                ;# side verticals n2, vc
set xs_vc [expr {$xs_n2 + 1.2}]
# core half width: widest row
set p0w 0; foreach d {MP0 MPU3 MPU2} {set p0w [expr {$p0w + 2*[gv $d hx] + 1.0}]}
set rowar [expr {[gv M3 hx] + 1.0 + 2*($DNM + 0.4 + [gv M2 hx])}]   ;# M3 centred, M2 right
set corehw [expr {max([gv J1_0 hx], [gv M1 hx], $p0w/2.0, $rowar)}]
set xc [q [expr {$xs_vc + 1.5 + $corehw}]]
set xlx [q [expr {$xc + $corehw + 1.2}]]     ;# lx vertical

# ---- Rows (y), bottom up
set yrf2 [q [expr {[gv RF2 hy] + 0.3}]]
set yt_vc [q [expr {$yrf2 + [gv RF2 hy] + 1.2}]]
set yt_n2 [expr {$yt_vc + $TP}]
set yt_n2f [expr {$yt_n2 + $TP}]
set yvss [expr {$yt_n2f + $TP + 0.4}]        ;# vss rail, 1.2 wide
set hyc 0; foreach d {MVC MN2D MJ2} {set hyc [expr {max($hyc, [gv $d hy])}]}
set yC [q [expr {$yvss + 0.6 + 1.0 + $hyc}]]
set yB [q [expr {$yC + $hyc + 0.6 + [gv M1 hy]}]]
# M2's deep n-well reaches DNM past its ring, its n-well ring 0.4 more
set yA [q [expr {$yB + [gv M1 hy] + max(0.6 + [gv M3 hy], 0.6 + 0.4 + $DNM + [gv M2 hy])}]]
# channel: the vc track above the deep n-well
set yc_vc [q [expr {$yA + max([gv M3 hy], [gv M2 hy] + $DNM) + 0.8}]]
# tau row (RTAU, CPT) above it, CPT's plate 1.2 um from other m3 (capm.2b,
# 1.34 from its capm: capm.11) such as the track's via pads; J1 as far above
# it, J1's n-well 4.5 um from the deep n-well
set ytau [q [expr {$yc_vc + 1.5}]]
set hyj [gv J1_0 hy]
set yJ [q [expr {max($ytau + 2*[gv CPT hy] + 1.5, $yA + [gv M2 hy] + $DNM + 4.5 + 0.27) + $hyj}]]
for {set i 0} {$i < $J1ROWS} {incr i} {set yJ$i [q [expr {$yJ + $i*(2*$hyj + 0.6)}]]}
set hyp 0; foreach d {MP0 MPU3 MPU2} {set hyp [expr {max($hyp, [gv $d hy])}]}
set yP [q [expr {[set yJ[expr {$J1ROWS-1}]] + $hyj + 2*$NWE + $NWS + $hyp}]]
# the right column may need the top tracks higher than the pfets do: CT,
# CC, CF2, CVC, then CF1's ring top level with the mirror row's
set ycr [expr {$yvss + 1.2 + 2*([gv CT hy] + [gv CC hy]) + 1.6 + 1.0 \
    + 2*([gv CF2 hy] + [gv CVC hy]) + 0.6 + 2*$NWE + 0.6 + 2*[gv CF1 hy]}]
set yP [q [expr {max($yP, $ycr - $hyp)}]]
set yt_vdd [q [expr {$yP + $hyp + 1.2}]]
set yt_pg [expr {$yt_vdd + $TP}]
set yt_n2t [expr {$yt_pg + $TP}]
set yt_vct [expr {$yt_n2t + $TP}]
set yt_ib [expr {$yt_vct + $TP}]
set yrf1 [q [expr {$yt_ib + 1.0 + [gv RF1 hy]}]]

# ---- Place
for {set i 0} {$i < $J1ROWS} {incr i} {put J1_$i $xc [set yJ$i]}
set x [expr {$xc - $p0w/2.0}]
foreach d {MPU2 MPU3 MP0} {
    put $d [expr {$x + 0.5 + [gv $d hx]}] $yP
    set x [expr {$x + 2*[gv $d hx] + 1.0}]
}
put M3 $xc $yA
set xm2 [q [expr {$xc + [gv M3 hx] + 1.0 + $DNM + 0.4 + [gv M2 hx]}]]
put M2 $xm2 $yA
set xd2 [q [expr {$xm2 + [gv M2 hx] + 0.7}]]   ;# M2 drain (vdm2) vertical
# RTAU's xg end right over M2's gate vertical; CPT to its left over M3, its
# bottom plate 0.3 um clear of RTAU's guard ring
put RTAU [q [expr {$xm2 - [gv RTAU term]}]] [q [expr {$ytau + [gv RTAU hy] + 0.3}]]
put CPT [q [expr {[gv RTAU cx] - [gv RTAU hl] - 0.21 - 0.3 - [gv CPT hx]}]] \
    [q [expr {$ytau + [gv CPT hy]}]]
put M1 $xc $yB
set x [expr {[col M1 0] - 0.5}]
foreach d {MVC MN2D MJ2} {
    put $d [expr {$x + [gv $d hx]}] $yC
    set x [expr {$x + 2*[gv $d hx] + 1.0}]
}
# right column, bottom up: CT and CC beside rows A-B on the lx vertical;
# CF2, CVC; CF1 with its ring top level with the mirror row's
set rcw 0; foreach d {CT CC CF2 CVC CF1} {set rcw [expr {max($rcw, [gv $d hx])}]}
# (CC's capm 1.34 um from the lx vertical, capm.11)
set xrc [q [expr {$xlx + 1.0 + max($rcw, [gv CC hx] + 0.5)}]]
put CT $xrc [q [expr {$yvss + 1.2 + [gv CT hy]}]]
put CC $xrc [q [expr {[gv CT cy] + [gv CT hy] + 1.6 + [gv CC hy]}]]
put CF2 $xrc [q [expr {[gv CC cy] + [gv CC hy] + 1.0 + [gv CF2 hy]}]]
put CVC $xrc [q [expr {[gv CF2 cy] + [gv CF2 hy] + 0.6 + [gv CVC hy]}]]
put CF1 $xrc [q [expr {$yP + $hyp - [gv CF1 hy]}]]
# right edge: the vss spine (m2) and the gate verticals (m3, n2f down from
# CF2, vc up from CVC)
set xsp [q [expr {$xrc + $rcw + 0.4}]]
set xe [q [expr {$xsp + 1.0}]]
put RF1 [q [expr {0.5 + [gv RF1 hl]}]] $yrf1
put RF2 [q [expr {0.5 + [gv RF2 hl]}]] $yrf2
# what this plan needs of the sizes
proc need {cond msg} {if {![uplevel 1 [list expr $cond]]} {error "layout plan: $msg"}}
need {[gv CF1 cy] - [gv CF1 hy] - $NWE > [gv CVC cy] + [gv CVC hy] + 0.59} "CF1's n-well reaches CVC"
need {[gv CF1 cy] + [gv CF1 hy] + 1.19 < $yt_vdd} "the right column reaches the top tracks"
need {$xrc - [gv CF1 hx] - [gv J1_0 cx] - [gv J1_0 hx] - 2*$NWE > $NWS - 0.001} "CF1's n-well is too close to J1's"
need {[gv MJ2 cx] + [gv MJ2 hx] < [gv M1 cx] + [gv M1 hx]} "MVC MN2D MJ2 are wider than M1"
need {[gv CPT cx] - [gv CPT hx] > $xc - $corehw} "CPT reaches out of the core"
need {[lindex [top CPT] 0] + [lindex [top CPT] 2] - 0.4 > [col M3 0] + 0.8} "CPT is not over M3"
need {$xd2 > [gv MP0 cx] + [gv MP0 hx] + 0.5} "M2's drain vertical runs into the mirror row"
need {$xd2 < $xlx - 0.8} "M2's drain vertical runs into the lx vertical"
need {$yP - $hyp - [set yJ[expr {$J1ROWS-1}]] - $hyj - 2*$NWE > $NWS - 0.001} "J1's n-well is too close to the mirror row's"
need {[gv RTAU cx] + [gv RTAU term] + 0.5 < $xd2 - 0.2} "RTAU's xg end reaches M2's drain vertical"
need {[gv RTAU cx] - [gv RTAU hl] + 0.4 < [gv M3 cx] + [gv M3 hx] - 0.1} "RTAU is not beside M3's ring"

# ---- Track bookkeeping: m2 tracks drawn at the end over the x they serve
proc track {name y} {global TR; set TR($name) [list $y {}]}
proc ty {name} {global TR; lindex $TR($name) 0}
proc reach {name x} {global TR; lset TR($name) 1 end+1 $x}
# m3 from (x,y) with a stack from layer L (m1 m2 m3) down or up to track T
proc totrack {t x y l} {
    switch $l {m1 {v12 $x $y} m2 {v2 $x $y}}
    m3v $x $y [ty $t]; v2 $x [ty $t]; reach $t $x
}
foreach {t y} [list t_vdd $yt_vdd t_pg $yt_pg t_n2 $yt_n2t t_vc $yt_vct t_ib $yt_ib \
    c_vc $yc_vc b_vc $yt_vc b_n2 $yt_n2 b_n2f $yt_n2f] {track $t $y}

# ---- PMOS: MJ1 rows and the mirror row (bands: source/vdd above, drain below)
set pmos [list MPU2 MPU3 MP0]
for {set i 0} {$i < $J1ROWS} {incr i} {lappend pmos J1_$i}
# mirror row: drain and source verticals [op] um left and right of the
# gate's (1.2, less on a one-finger device), each up to its top track; the
# row's bands reach them
proc op {d} {expr {min(1.2, [gv $d hx] - 0.45)}}
foreach d $pmos {
    set x1 {}; set x2 {}
    if {[string match J1_* $d] == 0} {
        set x1 [expr {min([col $d 0] - .2, [gv $d cx] - [op $d] - .2)}]
        set x2 [expr {max([col $d [gv $d n]] + .2, [gv $d cx] + [op $d] + .2)}]
    }
    band $d d b $x1 $x2
    band $d s t $x1 $x2
    gates $d
}
proc ydb {d} {yband $d b}
proc ysb {d} {yband $d t}
set p0x {}
foreach {d dn gn} {MPU2 t_n2 t_pg MPU3 t_vc t_pg MP0 t_ib t_ib} {
    set x [gv $d cx]; set o [op $d]
    totrack $dn [expr {$x-$o}] [ydb $d] m2
    totrack $gn $x [ypad $d t] m1
    totrack t_vdd [expr {$x+$o}] [ysb $d] m2
    ringtap $d t [expr {$x+$o}]
    lappend p0x [expr {$x-$o}] $x [expr {$x+$o}]
}
# x: verticals over M3 from every MJ1 drain strap down to M3's drain strap,
# through CPT's bottom plate (x) on the way, inside its top plate's span
set yx [yband M3 t]   ;# M3 drain strap centre
set xl [expr {[col M3 0] + 0.4}]; set xr [expr {[col M3 [gv M3 n]] - 0.4}]
lassign [top CPT] x y hx hy
# two, at the span's ends: each crossing of J1 adds about 1 fF to x
set xv [slots [expr {max($xl, $x - $hx + 0.2)}] [expr {min($xr, $x + $hx - 0.2)}] 100]
set ytop J1_[expr {$J1ROWS-1}]
foreach x $xv {
    m3v $x [ydb $ytop] $yx
    for {set i 0} {$i < $J1ROWS} {incr i} {v2 $x [ydb J1_$i]}
}
# M3 gate (vc) up to the channel track
set m3g [slots $xl $xr 3.0 $xv 1.2]
foreach x $m3g {totrack c_vc $x [ypad M3 t] m1}
# pg: down from the top track to every MJ1 gate bar
set pgv [slots [expr {$xc - 0.6*[gv J1_0 hx]}] [expr {$xc + 0.6*[gv J1_0 hx]}] 100 [concat $p0x $xv] 1.2]
foreach x $pgv {
    v2 $x $yt_pg; reach t_pg $x
    m3v $x [ypad J1_0 t] $yt_pg
    for {set i 0} {$i < $J1ROWS} {incr i} {gatetap J1_$i t $x}
}
# vdd: top track down over all pfets to J1's lowest source strap, tapping
# sources, and the mirror row's rings; J1's rings are vwj1 (below)
set vddv [slots [expr {$xc - [gv J1_0 hx] + 0.6}] [expr {$xc + [gv J1_0 hx] - 0.6}] 4.0 \
    [concat $p0x $xv $pgv $m3g $xd2] 1.2]
foreach x $vddv {
    m3v $x [ysb J1_0] $yt_vdd
    v2 $x $yt_vdd; reach t_vdd $x
    foreach d $pmos {
        if {abs($x - [gv $d cx]) > [gv $d hx] - 0.5} continue
        v2 $x [ysb $d]
        if {![string match J1_* $d]} {ringtap $d t $x; ringtap $d b $x}
    }
}
# vwj1: J1's guard rings (its well tap) joined by an m2 strap down their
# left ends, a via1 on each ring's m1 side (the m1 sides carry it along the
# rows); the strap is the port. It keeps clear of the bands' m2 (0.14)
# and of X: it crosses no X wire.
set xw [expr {$xc - [gv J1_0 hx] + 0.04}]
need {[col J1_0 0] - .2 - ($xw + .14) >= 0.14} "vwj1's strap is too close to J1's bands"
set ywj {}
for {set i 0} {$i < $J1ROWS} {incr i} {
    foreach s {b t} {v1 $xw [yring J1_$i $s]; lappend ywj [yring J1_$i $s]}
}
r m2 [expr {$xw-.14}] [expr {[lindex $ywj 0] - .18}] [expr {$xw+.14}] [expr {[lindex $ywj end] + .18}]
# J1's n-well (vwj1) over its rows, the mirror row's (vdd) over its own
set jx1 [expr {$xc - [gv J1_0 hx] - $NWE}]; set jx2 [expr {$xc + [gv J1_0 hx] + $NWE}]
r nwell $jx1 [expr {$yJ - $hyj - $NWE}] $jx2 [expr {[set yJ[expr {$J1ROWS-1}]] + $hyj + $NWE}]
set nx1 1e9; set nx2 -1e9
foreach d {MPU2 MPU3 MP0} {
    set nx1 [expr {min($nx1, [gv $d cx] - [gv $d hx] - $NWE)}]
    set nx2 [expr {max($nx2, [gv $d cx] + [gv $d hx] + $NWE)}]
}
r nwell $nx1 [expr {$yP - $hyp - $NWE}] $nx2 [expr {$yP + $hyp + $NWE}]

# ---- M3 (cascode): drain x above, source a below
band M3 d t
band M3 s b
gates M3
foreach x $xv {v2 $x $yx}
set ya3 [yband M3 b]

# ---- M2 (follower) in its own p-well: drain vdm2 above, source lx below
set x2r [expr {[gv M2 cx] + [gv M2 hx]}]
band M2 d t {} [expr {$xd2 + 0.2}]
band M2 s b {} [expr {$xlx + 0.2}]
gbar M2 t; gbar M2 b; dummies M2
# gate (xg): both bars joined, and up to RTAU's xg end
set xg2 [gv M2 cx]
gatetap M2 t $xg2; gatetap M2 b $xg2
m3v $xg2 [ypad M2 b] [gv RTAU cy]
# source strap to the p-well ring at both ends
foreach j [list 0 [gv M2 n]] {
    set x [col M2 $j]
    r m2 [expr {$x-.13}] [yring M2 b] [expr {$x+.13}] [yband M2 b]
    v1 $x [yring M2 b]
}
v2 $xlx [yband M2 b]
# deep n-well with its n-well ring on the drain (vdm2), tapped where the
# drain rises: the island's currents (drain, and lx's swing through the
# p-well-to-deep-n-well junction) return through vdm2's own filter, and the
# deep n-well's capacitance to the substrate adds to that filter's; vdm2
# sits near the supply, above lx, so the junction stays reverse-biased
set dx1 [expr {[gv M2 cx] - [gv M2 hx] - $DNM}]; set dx2 [expr {$x2r + $DNM}]
set dy1 [expr {[gv M2 cy] - [gv M2 hy] - $DNM}]; set dy2 [expr {[gv M2 cy] + [gv M2 hy] + $DNM}]
box values [q $dx1]um [q $dy1]um [q $dx2]um [q $dy2]um
sky130::deep_nwell_draw
set ydr [expr {$dy2 + 0.03}]
r mcon [expr {$xd2-.085}] [expr {$ydr-.085}] [expr {$xd2+.085}] [expr {$ydr+.085}]
set yd2 [yband M2 t]
v2 $xd2 $yd2; v12 $xd2 $ydr
# the drain vertical up past the J1 rows, as far as the vdd track's lower
# edge less 0.3 (not joined to it): the port vdm2, for the top's filter
set yd2t [expr {$yt_vdd - 0.5}]
m3v $xd2 $yd2 $yd2t

# ---- Tau row: RTAU and CPT between x and xg
set yrt [gv RTAU cy]
set xrx [expr {[gv RTAU cx] - [gv RTAU term]}]   ;# x end
set xrg [expr {[gv RTAU cx] + [gv RTAU term]}]   ;# xg end, over M2's gate
# x: an m3 strip from CPT's bottom plate to RTAU's x end
v12 $xrx $yrt
r m3 [expr {[gv CPT cx] + [gv CPT hx] - 0.5}] [expr {$yrt-.2}] $xrx [expr {$yrt+.2}]
# xg: RTAU's xg end (with M2's gate vertical) up to m4, on to CPT's top plate
v12 $xrg $yrt; v3 $xrg $yrt
r m4 [lindex [top CPT] 0] [expr {$yrt-.3}] [expr {$xrg+.2}] [expr {$yrt+.3}]
# RTAU's guard ring (body, vss) down onto M3's ring in m1
r m1 [expr {[gv RTAU cx] - [gv RTAU hl] + 0.1}] [yring M3 t] \
    [expr {[gv M3 cx] + [gv M3 hx] - 0.1}] [expr {$yrt - [gv RTAU hy]}]

# ---- M1 (transconductor): drain a above, source vss below
band M1 d t
band M1 s b
gbar M1 t; gbar M1 b; dummies M1
set ya1 [yband M1 t]
set ys1 [yband M1 b]
# a: short verticals from M1's drain strap to M3's source strap
set alink [slots $xl $xr 2.5]
foreach x $alink {v2 $x $ya1; v2 $x $ya3; m3v $x $ya1 $ya3}
# M3's guard ring onto M1's (both vss), in strips narrower than wide metal
foreach x [slots [expr {[gv M3 cx] - [gv M3 hx] + 0.8}] [expr {[gv M3 cx] + [gv M3 hx] - 0.8}] 2.5] {
    r m1 [expr {$x-.5}] [yring M1 t] [expr {$x+.5}] [yring M3 b]
}
# gate (lx): m2 rail on the bottom bar out to the lx vertical; m3 jumpers
# to the top bar
lassign [xgates M1] gx1 gx2
set yg1 [ypad M1 b]
r m2 $gx1 [expr {$yg1-.15}] [expr {$xlx+.2}] [expr {$yg1+.15}]
foreach x [slots [expr {$gx1+.2}] [expr {$gx2-.2}] 2.0] {
    r via1 [expr {$x-.13}] [expr {$yg1-.13}] [expr {$x+.13}] [expr {$yg1+.13}]
}
v2 $xlx $yg1
set jump [slots [expr {$gx1+1}] [expr {$gx2-1}] 7.0 $alink 1.2]
foreach x $jump {gatetap M1 t $x; gatetap M1 b $x; m3v $x $yg1 [ypad M1 t]}

# ---- Row C: MVC MN2D MJ2 (source left column, drain right)
set cdrop {}
foreach {d net} {MVC b_vc MN2D b_n2 MJ2 b_n2f} {
    set xs [col $d 0]; set xdd [col $d 1]; set cy [gv $d cy]
    gates $d
    # source down to the vss rail, tapping the guard ring on the way
    v1 $xs $cy
    r m2 [expr {$xs-.13}] [expr {$yvss-.6}] [expr {$xs+.13}] $cy
    v1 $xs [yring $d b]
    # its ring onto M1's
    r m1 [expr {[gv $d cx] - [gv $d hx] + 0.2}] [expr {[yring $d t] - .115}] \
        [expr {[gv $d cx] + [gv $d hx] - 0.2}] [expr {[yring M1 b] + .115}]
    if {$d eq "MJ2"} {
        # drain lx up to M1's gate rail; gate n2f down from the bottom pad
        v1 $xdd $cy
        r m2 [expr {$xdd-.13}] $cy [expr {$xdd+.13}] $yg1
        totrack $net [fin $d 0] [ypad $d b] m1
        lappend cdrop [fin $d 0]
    } else {
        # diode: drain to the top gate pad, then down to its track
        r m1 [expr {[fin $d 0] + 0.4}] [expr {$cy + [gv $d wf]/2.0 - 0.2}] \
            [expr {$xdd + .115}] [expr {[ypad $d t] + .115}]
        totrack $net $xdd $cy m1
        lappend cdrop $xdd
    }
}
# M1 source: verticals down to the vss rail
set vssl [slots [expr {$gx1+.5}] [expr {$gx2-.5}] 2.5 [concat $jump $cdrop] 1.2]
foreach x $vssl {v2 $x $ys1; m3v $x $yvss $ys1; v2 $x $yvss}
# M1 guard ring to the rail where no row-C device sits below
set xcr [expr {[gv MJ2 cx] + [gv MJ2 hx] + 0.6}]
foreach x [slots $xcr [expr {$gx2-.5}] 3.0 $vssl 0.6] {
    v1 $x [yring M1 b]
    r m2 [expr {$x-.13}] $yvss [expr {$x+.13}] [yring M1 b]
}

# ---- Side verticals (left of the core): n2 and vc join top and bottom tracks
v2 $xs_n2 $yt_n2t; v2 $xs_n2 $yt_n2; m3v $xs_n2 $yt_n2 $yt_n2t
reach t_n2 $xs_n2; reach b_n2 $xs_n2
v2 $xs_vc $yt_vct; v2 $xs_vc $yc_vc; v2 $xs_vc $yt_vc; m3v $xs_vc $yt_vc $yt_vct
reach t_vc $xs_vc; reach c_vc $xs_vc; reach b_vc $xs_vc

# ---- Resistors: the two segments joined at their left ends (m1), their
# right ends to the tracks: the segment nearer the tracks at 0.7 um in, the
# other 0.7 um out, its vertical passing over the first's head; the guard
# ring to its supply 2 um in from there. RF1: near ibias, far pg; RF2: near
# n2f, far n2.
foreach {d near far kn kf} {RF1 t_ib t_pg 0 1 RF2 b_n2f b_n2 1 0} {
    set xl [expr {[gv $d cx] - [gv $d term]}]
    set xr [expr {[gv $d cx] + [gv $d term]}]
    r m1 [expr {$xl-1.0}] [expr {[yseg $d 0] - .125}] [expr {$xl+1.0}] [expr {[yseg $d 1] + .125}]
    totrack $near [expr {$xr - 0.7}] [yseg $d $kn] m1
    totrack $far [expr {$xr + 0.7}] [yseg $d $kf] m1
}
# (RF2's at its left end: its right end lies under CT, whose bottom plate
# wants 1.2 um from other m3, capm.2b)
set xcs [expr {[gv RF1 cx] + [gv RF1 term] - 2.0}]
set xr1 [list [expr {$xcs + 2.0 - 0.7}] [expr {$xcs + 2.0 + 0.7}]]
totrack t_vdd $xcs [expr {$yrf1 - [gv RF1 hy]}] m1
set x [expr {[gv RF2 cx] - [gv RF2 term] + 2.5}]
v12 $x [expr {$yrf2 + [gv RF2 hy]}]; m3v $x [expr {$yrf2 + [gv RF2 hy]}] $yvss; v2 $x $yvss

# ---- MOS capacitors
# CF2 and CVC (vss): source and drain straps out to the vss spine on the
# right, their rings' m1 sides onto it too; the gate bar out past the ring
# (over its li side) to the right edge: CF2's bottom one down to the n2f
# track, CVC's top one up to the vc track.
foreach d {CF2 CVC} {
    band $d s t {} [expr {$xsp + .2}]
    band $d d b {} [expr {$xsp + .2}]
    foreach side {t b} {
        set y [yring $d $side]
        r m1 [expr {[gv $d cx] + [gv $d hx] - 0.1}] [expr {$y-.115}] [expr {$xsp+.18}] [expr {$y+.115}]
        v1 $xsp $y
    }
}
proc gateout {d s} {
    gbar $d $s
    lassign [xgates $d] xa xb
    set y [ypad $d $s]
    r m1 $xb [expr {$y-.13}] [expr {$::xe+.18}] [expr {$y+.13}]
    return $y
}
totrack b_n2f $xe [gateout CF2 b] m1
# CVC, M3's gate at RF: both bars out, so each finger's gate is fed from
# both ends (its poly resistance a quarter of one end's)
set y [gateout CVC b]; v12 $xe $y
totrack t_vc $xe [gateout CVC t] m1
m3v $xe $y [ypad CVC t]
r m2 [expr {$xsp-.2}] [expr {$yvss-.6}] [expr {$xsp+.2}] [expr {[yring CVC t] + .2}]
# CF1 (pg to vdd): both straps, both gate bars; m3 verticals to the vdd
# track tapping the straps and the ring (its n-well tap), and between them
# to the pg track tapping both gate bars, clear of RF1's ring tap
band CF1 d b
band CF1 s t
gbar CF1 t; gbar CF1 b
set x1 [expr {[col CF1 0] + 0.4}]; set x2 [expr {[col CF1 [gv CF1 n]] - 0.4}]
set cfv [slots $x1 $x2 4.0]
foreach x $cfv {
    m3v $x [yring CF1 b] $yt_vdd
    v2 $x $yt_vdd; reach t_vdd $x
    v2 $x [ydb CF1]; v2 $x [ysb CF1]
    ringtap CF1 t $x; ringtap CF1 b $x
}
set cfg {}
foreach x $cfv {
    set xg [expr {$x + 2.0}]
    set ok [expr {$xg < $x2}]
    foreach a [concat $xcs $xr1] {if {abs($xg - $a) < 1.2} {set ok 0}}
    if {$ok} {lappend cfg $xg}
}
foreach x $cfg {
    gatetap CF1 b $x; gatetap CF1 t $x
    m3v $x [ypad CF1 b] $yt_pg
    v2 $x $yt_pg; reach t_pg $x
}
need {[llength $cfg] >= 3} "CF1 has too few gate taps"
# CT: top lx left to the lx vertical, bottom vss down to the rail
lassign [top CT] x y hx hy
r m4 $xlx [expr {$y-.5}] $x [expr {$y+.5}]
v3 $xlx $y
set x [gv CT cx]
r m3 [expr {$x-.5}] $yvss [expr {$x+.5}] [expr {[gv CT cy] - [gv CT hy] + 0.5}]
v2 $x $yvss
# CC: bottom plate (lx) onto the lx vertical; top plate is the tank port
r m3 $xlx [expr {[gv CC cy]-1}] [expr {[gv CC cx] - [gv CC hx] + 0.5}] [expr {[gv CC cy]+1}]
# lx vertical over every attachment
set ys [list $yg1 [yband M2 b] [gv CT cy] [expr {[gv CC cy]-1}] [expr {[gv CC cy]+1}]]
m3v $xlx [expr {[tcl::mathfunc::min {*}$ys] - .2}] [expr {[tcl::mathfunc::max {*}$ys] + .2}]

# ---- Tracks and the vss rail
foreach t [array names TR] {
    lassign $TR($t) y xs
    m2h $y [expr {[tcl::mathfunc::min {*}$xs] - .3}] [expr {[tcl::mathfunc::max {*}$xs] + .3}]
}
r m2 0.5 [expr {$yvss-.6}] [expr {$xsp + .3}] [expr {$yvss+.6}]

# ---- Ports, labelled on metal in the top cell, clear of vias
proc pin {name layer x y} {
    box values [q [expr {$x-.1}]]um [q [expr {$y-.1}]]um [q [expr {$x+.1}]]um [q [expr {$y+.1}]]um
    label $name c $layer
    port make
}
proc between {t} {
    global TR
    set xs [lsort -real [lindex $TR($t) 1]]
    expr {([lindex $xs 0] + [lindex $xs 1])/2.0}
}
pin vdd metal2 [between t_vdd] $yt_vdd
pin ibias metal2 [between t_ib] $yt_ib
pin vss metal2 1.0 $yvss
pin lx metal3 $xlx [expr {($yg1 + [yband M2 b])/2.0}]
pin tank metal4 [lindex [top CC] 0] [gv CC cy]
# vwj1 on its strap beside J1_0's middle, vdm2 on the drain vertical
# between the J1 rows and the mirror row (both clear of vias)
pin vwj1 metal2 $xw [gv J1_0 cy]
pin vdm2 metal3 $xd2 [expr {([set yJ[expr {$J1ROWS-1}]] + $hyj + $yP - $hyp)/2.0}]

select top cell
gds write build/layout/active_inductor.gds
quit -noprompt
