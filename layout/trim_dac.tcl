# trim_dac layout (xschem/trim_dac.sch): the unit sinks in a common-centroid
# array inside a ring of dummy tiles. A tile is one unit sink with its series
# switch below it, on the row's substrate tap strip; 9 m2 tracks run along
# each row over the tiles and meet m3 spines at the left, which carry the
# port labels. Draws build/layout/trim_dac.gds.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/trim_dac.tcl

# ---- sizes (um) ----
set uw 1.0 ;  set ul 4.0        ;# unit sink nfet, as the schematic
set sw 1.0 ;  set sl 0.5        ;# series switch nfet, as the schematic
set ncol 9 ;  set nrow 15       ;# active array: 135 places, odd x odd so trim0's lone unit sits at the centre
set tw 5.15 ; set th 4.40       ;# tile pitch: the sink (4.58) and the gate stub set tw, the 9 m2 tracks th
set tap_h 0.41                  ;# substrate tap strip at each tile row's foot
set sw_y 1.36                   ;# switch centre: its gate contact 0.235 clear of the tap (licon.9)
set sk_y 3.14                   ;# sink centre: switch poly + 0.21 poly spacing
set sk_x 2.45                   ;# sink centre from the tile's left edge
set m2w 0.28                    ;# track width: encloses via2 (0.2 cut + 0.04)
set vw 0.26                     ;# via1 and stub width
set m3w 0.4 ; set m3p 0.8       ;# vertical m3 spines at the left, one per net
set out build/layout/trim_dac.gds

# the 9 m2 tracks of an active row, y from the row's foot; iref lies over the
# sink's gate pad, idac over the switch's left diffusion, the gates anywhere
# the switch's gate stub reaches
set trk [dict create vdd 0.82 idac 1.24 trim0 1.66 trim1 2.08 trim2 2.50 \
             trim3 2.92 trim4 3.34 iref 3.76 trim5 4.18]
set nets {iref idac vdd trim0 trim1 trim2 trim3 trim4 trim5}

# ---- helpers ----
proc f {v} { return [format %.3fum $v] }
proc rect {layer x1 y1 x2 y2} { box [f $x1] [f $y1] [f $x2] [f $y2]; paint $layer }
proc place {cell name x y} {
    box [f $x] [f $y] [f $x] [f $y]
    getcell $cell child 0 0 parent [f $x] [f $y]
    identify $name
}

# ---- devices: the kit's generator, one definition each, placed many times ----
load scratch
proc gen {w l topc botc} {
    set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set p w $w; dict set p l $l; dict set p guard 0
    dict set p topc $topc; dict set p botc $botc
    set before [cellname list children scratch]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 tmp[llength $before] {*}$p
    foreach c [cellname list children scratch] {
        if {[lsearch $before $c] < 0} { return $c }
    }
}
set sink [gen $uw $ul 1 0]      ;# gate contact on top: the source strip runs down to the tap
set swc  [gen $sw $sl 0 1]      ;# gate contact below: its stub runs right, clear of the strips
load trim_dac
# generator geometry (nf = 1): strips at +-(l/2+0.03 .. l/2+0.26), diffusion
# centre 0.155 below (topc) or above (botc) the device centre
set sx [expr {$ul/2 + 0.03}] ; set sxo [expr {$ul/2 + 0.26}]
set qx [expr {$sl/2 + 0.03}] ; set qxo [expr {$sl/2 + 0.26}]
set sw_x [expr {$sk_x + $sx - $qx}]   ;# switch's right strip right above the sink's drain strip
set sk_d0 [expr {$sk_y - $uw/2 - 0.155}] ; set sk_d1 [expr {$sk_y + $uw/2 - 0.155}]
set sk_g1 [expr {$sk_y + $uw/2 + 0.235}]
set sw_d1 [expr {$sw_y + $sw/2 + 0.155}]
set sw_g0 [expr {$sw_y - $sw/2 - 0.235}] ; set sw_g1 [expr {$sw_y - $sw/2 - 0.005}]
set stub0 [expr {$sk_x + $sxo + 0.14}] ; set stub1 [expr {$stub0 + $vw}]

# ---- which unit goes where: point symmetry about the centre place ----
# Places are paired with their mirror through the centre and ordered by
# distance from it; the farthest pairs left over (the corners) are dummies,
# the rest go to the groups by smooth weighted round robin, so every group
# has pairs at every radius. trim0's single unit takes the centre.
set cc [expr {($ncol - 1) / 2}] ; set rc [expr {($nrow - 1) / 2}]
set pairs {}
for {set r 0} {$r < $nrow} {incr r} {
    for {set c 0} {$c < $ncol} {incr c} {
        if {$r * $ncol + $c >= ($nrow - 1 - $r) * $ncol + ($ncol - 1 - $c)} continue
        set d [expr {(($c - $cc) * $tw) ** 2 + (($r - $rc) * $th) ** 2}]
        lappend pairs [list $d $c $r]
    }
}
set pairs [lsort -real -index 0 $pairs]
set groups {D 10 B 20 U1 1 U2 2 U3 4 U4 8 U5 16}   ;# pairs: 20 diode, 40 base, 2^k - trim0's one
set tot 0 ; foreach {g n} $groups { incr tot $n }
set ndum [expr {[llength $pairs] - $tot}]
set acc [dict create] ; foreach {g n} $groups { dict set acc $g 0 }
set kind [dict create]
dict set kind $cc,$rc U0
set k 0
foreach pr $pairs {
    lassign $pr d c r
    if {$k >= [llength $pairs] - $ndum} {
        set g X
    } else {
        set best "" ; set bv -1e9
        foreach {g n} $groups {
            dict incr acc $g $n
            if {[dict get $acc $g] > $bv} { set bv [dict get $acc $g]; set best $g }
        }
        dict incr acc $best -$tot
        set g $best
    }
    dict set kind $c,$r $g
    dict set kind [expr {$ncol - 1 - $c}],[expr {$nrow - 1 - $r}] $g
    incr k
}
array set gate {B vdd U0 trim0 U1 trim1 U2 trim2 U3 trim3 U4 trim4 U5 trim5}
# the map into the log, top row first: d diode, b base, 0-5 trim bit, x dummy
array set ch {D d B b U0 0 U1 1 U2 2 U3 3 U4 4 U5 5 X x}
for {set r [expr {$nrow - 1}]} {$r >= 0} {incr r -1} {
    set line ""
    for {set c 0} {$c < $ncol} {incr c} { append line $ch([dict get $kind $c,$r]) }
    puts "map $line"
}

# ---- tiles: the active array inside one ring of dummy tiles ----
# t paints in the current tile's own coordinates (x0 y0 its lower left)
proc t {layer x1 y1 x2 y2} {
    global x0 y0
    rect $layer [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]
}
# a via1 with m1 0.03 past it along dx or dy (via.5a)
proc via {x y dx dy} {
    global vw
    t m1 [expr {$x - $vw/2 - $dx}] [expr {$y - $vw/2 - $dy}] [expr {$x + $vw/2 + $dx}] [expr {$y + $vw/2 + $dy}]
    t via1 [expr {$x - $vw/2}] [expr {$y - $vw/2}] [expr {$x + $vw/2}] [expr {$y + $vw/2}]
}
set cnt [dict create]
set xl [expr {-1.6 - ([llength $nets] - 1) * $m3p - $m3w}]
set xend [expr {($ncol + 2) * $tw}]
set qxl [expr {$sw_x - ($qx + $qxo) / 2}]   ;# switch's left strip centre
for {set r -1} {$r <= $nrow} {incr r} {
    set x0 0 ; set y0 [expr {($r + 1) * $th}]
    # substrate tap strip (vss) along the row, out to the vss spine
    rect psubdiff -0.8 $y0 $xend [expr {$y0 + $tap_h}]
    rect psubdiffcont -0.8 [expr {$y0 + 0.12}] $xend [expr {$y0 + 0.29}]
    rect viali -0.74 [expr {$y0 + 0.12}] [expr {$xend - 0.06}] [expr {$y0 + 0.29}]
    rect m1 -0.8 [expr {$y0 + 0.09}] $xend [expr {$y0 + 0.32}]
    # the row's tracks, from the spines to the row's end
    if {$r >= 0 && $r < $nrow} {
        foreach net $nets {
            set yt [expr {$y0 + [dict get $trk $net]}]
            rect m2 $xl [expr {$yt - $m2w/2}] $xend [expr {$yt + $m2w/2}]
        }
    }
    for {set c -1} {$c <= $ncol} {incr c} {
        set x0 [expr {($c + 1) * $tw}]
        if {[dict exists $kind $c,$r]} { set g [dict get $kind $c,$r] } else { set g X }
        dict incr cnt $g
        set n [dict get $cnt $g]
        place $sink x${g}_$n [expr {$x0 + $sk_x}] [expr {$y0 + $sk_y}]
        place $swc xs${g}_$n [expr {$x0 + $sw_x}] [expr {$y0 + $sw_y}]
        # sink source strip down to the tap
        t m1 [expr {$sk_x - $sxo}] 0.2 [expr {$sk_x - $sx}] $sk_d0
        if {$g eq "X"} {
            # dummy: gate pad onto the source strip, drain down into the
            # switch, the switch's strips and gate shorted onto the tap
            t m1 [expr {$sk_x - $sxo}] [expr {$sk_d1 - 0.1}] [expr {$sk_x - $ul/2 + 0.1}] $sk_g1
            t m1 [expr {$sk_x + $sx}] [expr {$sw_d1 - 0.1}] [expr {$sk_x + $sxo}] [expr {$sk_d0 + 0.1}]
            t m1 [expr {$sw_x - $qxo}] 0.2 [expr {$sw_x + $qxo}] $sw_d1
            continue
        }
        # sink gate onto the iref track
        via $sk_x [dict get $trk iref] 0.03 0
        if {$g eq "D"} {
            # diode: drain onto the gate pad; its switch is a dummy on the tap
            t m1 [expr {$sk_x + $ul/2 - 0.1}] [expr {$sk_d1 - 0.1}] [expr {$sk_x + $sxo}] $sk_g1
            t m1 [expr {$sw_x - $qxo}] 0.2 [expr {$sw_x + $qxo}] $sw_d1
            continue
        }
        # sink drain down into the switch's right strip
        t m1 [expr {$sk_x + $sx}] [expr {$sw_d1 - 0.1}] [expr {$sk_x + $sxo}] [expr {$sk_d0 + 0.1}]
        # switch's left strip onto the idac track
        via $qxl [dict get $trk idac] 0 0.03
        # switch gate: pad right to the stub, stub up to its track
        set yg [dict get $trk $gate($g)]
        t m1 [expr {$sw_x - 0.23}] $sw_g0 $stub1 $sw_g1
        t m1 $stub0 $sw_g0 $stub1 [expr {$yg + $vw/2 + 0.03}]
        t via1 $stub0 [expr {$yg - $vw/2}] $stub1 [expr {$yg + $vw/2}]
    }
}

# ---- spines: one m3 line per net left of the array, via2 onto each row's
# track; vss on m1 lines at both ends that join the tap strips, so that the
# sources' drop along a row is symmetric about the centre ----
set ytop [expr {($nrow + 2) * $th}]
rect m1 -0.8 0.09 -0.3 $ytop
rect m1 $xend 0.09 [expr {$xend + 0.5}] [expr {($nrow + 1) * $th + 0.32}]
set j 0
foreach net $nets {
    set xs [expr {-1.6 - $j * $m3p}]
    set yb [expr {$th + [dict get $trk $net] - $m2w/2 - 0.1}]
    rect m3 [expr {$xs - $m3w}] $yb $xs $ytop
    for {set r 0} {$r < $nrow} {incr r} {
        set yc [expr {($r + 1) * $th + [dict get $trk $net]}]
        rect via2 [expr {$xs - $m3w + 0.02}] [expr {$yc - $m2w/2}] [expr {$xs - 0.02}] [expr {$yc + $m2w/2}]
    }
    # the port's label at the spine's top
    box [f [expr {$xs - $m3w}]] [f [expr {$ytop - 0.4}]] [f $xs] [f $ytop]
    label $net c m3
    port make
    incr j
}
box [f -0.8] [f [expr {$ytop - 0.4}]] [f -0.3] [f $ytop]
label vss c m1
port make

select top cell
set nu 0 ; dict for {g n} $cnt { if {$g ne "X"} { incr nu $n } }
puts [format "trim_dac: %d units, %d dummies, %.2f x %.2f um" $nu [dict get $cnt X] [expr {$xend + 0.5 - $xl}] $ytop]
file mkdir [file dirname $out]
gds write $out
quit -noprompt
