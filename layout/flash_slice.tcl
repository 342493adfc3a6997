# flash_slice drawn with the sky130A device generators and hand-placed wires.
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/flash_slice.tcl

# SIZES THAT ARE STILL MOVING
# Total widths, as in spice/flash_slice.spice; each device is split into fingers of width/fingers.
set in_w 4;     set in_l 0.35;  set in_f 2     ;# input pairs xa1 xa2 xb1 xb2
set nt_w 2.5;   set nt_l 0.35;  set nt_f 2     ;# neutralisation xna* xnb*
set ca_w 8;     set ca_l 0.15;  set ca_f 4     ;# tail cascodes xca xcb
set ta_w 8;     set ta_l 0.15;  set ta_f 4     ;# tail switches xta xtb
set rn_w 1;     set rn_l 0.15                  ;# regeneration nfets xn3 xn4
set rp_w 1;     set rp_l 0.15                  ;# regeneration pfets xp5 xp6
set px_w 1.5;   set px_l 0.15                  ;# precharge of X and Y
set po_w 1;     set po_l 0.15                  ;# precharge of OUTP and OUTN
set ld_w 0.42;  set ld_l 0.15                  ;# late discharge xdx xdy xsx xsy
set trim_w {0.565 0.570 0.575 0.580 0.585 0.590 0.595 0.600}
set trim_l 0.54
set half_w 0.585; set half_l 0.27
set chop_wn 8;  set chop_ln 0.15               ;# chopper switch nfet, lvt
set chop_wp 8;  set chop_lp 0.35               ;# chopper switch pfet, lvt
set chop_f 4

# Each finger must fit its band; more fingers, not wider ones, when a size grows.
foreach {what w f} [list input $in_w $in_f cascode $ca_w $ca_f switch $ta_w $ta_f \
        "chopper nfet" $chop_wn $chop_f "chopper pfet" $chop_wp $chop_f] {
    if {double($w) / $f > 2.0} {error "$what fingers of [expr {double($w) / $f}] um: at most 2 um, add fingers"}
}
if {$rn_w > 1.5 || $ld_w > 1.0 || double($nt_w) / $nt_f > 1.25 || $px_w > 2.0 || [lindex [lsort -real $trim_w] end] > 0.6} {
    error "a first-latch or trim device is too wide for its place in the rows"
}

# OUTPUT
set out_dir build/slice
if {[info exists env(SLICE_OUT)]} {set out_dir $env(SLICE_OUT)}
file mkdir $out_dir

# ROWS
# The slice is mirrored about its middle (y = 10 um), which is the latch axis: the X side
# of the first latch lies in the lower half, the Y side in the upper half. The lower half
# is drawn below, and the same calls with flip set draw the upper half.
set pitch 20.0
set axis 10.0
set vss_top 0.36        ;# VSS rail on the slice's edge, shared with the next slice
set vdd_bot 9.64        ;# VDD rail on the axis
set well_bot 5.9
set yl1 0.75            ;# tracks below the nfets
set yl2 1.17
set ynb 1.8             ;# nfet diffusions start here
set ypt 8.1             ;# pfet diffusions end here
set yu1 8.80            ;# tracks above the pfets
set yu2 9.22
set flip 0

# PRIMITIVES
proc u {v} {expr {int(round($v * 200.0))}}
proc fy {y} {
    global flip pitch
    if {$flip} {return [expr {$pitch - $y}]}
    return $y
}
proc rect {layer x1 y1 x2 y2} {
    set a [fy $y1]
    set b [fy $y2]
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($a, $b)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($a, $b)}]]
    paint $layer
}
proc hw {layer y x1 x2 {w 0.26}} {
    set h [expr {$w / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}
proc vw {layer x y1 y2 {w 0.26}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}
proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}
proc via12 {x y} {via1 $x $y; via2 $x $y}
proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.19}] [expr {$x + 0.17}] [expr {$y + 0.19}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}
proc tap {kind x1 x2 y} {
    # A row of substrate or well contacts on li, 0.17 um high, as sky130::subconn_draw draws them.
    if {$kind eq "p"} {set c psc; set d psd} else {set c nsc; set d nsd}
    rect $c $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect $d [expr {$x1 - 0.12}] [expr {$y - 0.085}] [expr {$x2 + 0.12}] [expr {$y + 0.085}]
}
proc vtap {kind x y1 y2} {
    if {$kind eq "p"} {set c psc; set d psd} else {set c nsc; set d nsd}
    rect $c [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect li [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
    rect $d [expr {$x - 0.085}] [expr {$y1 - 0.12}] [expr {$x + 0.085}] [expr {$y2 + 0.12}]
}
proc pin_label {text layer x y {port 0}} {
    set yy [fy $y]
    box values [u $x] [u $yy] [u $x] [u $yy]
    label $text c $layer
    if {$port} {port make}
}

# DEVICES
# fet places one generator cell with its diffusion's bottom (align b) or top (align t) at y,
# centred on x, and returns where its contacts and gate pads are, in lower-half coordinates.
set cells [dict create]
proc fet {model w l x y align args} {
    global cells flip
    set opts [dict merge {nf 1 topc 1 botc 0 viagate 0} $args]
    set key [list $model $w $l $opts]
    if {![dict exists $cells $key]} {
        set name [magic::gencell_makecell sky130::$model w $w l $l guard 0 {*}$opts]
        load $name
        if {[string match *nfet* $model]} {set gate nfet; set cont ndc; set diff ndiff} else {set gate pfet; set cont pdc; set diff pdiff}
        if {[string match *lvt* $model]} {append gate lvt}
        box values -100000 -100000 100000 100000
        select clear
        select area $gate
        set g [select bbox]
        # The generator centres the channel, so an odd number of 5 nm steps comes out one
        # step wide: take that step off the top edge.
        set excess [expr {[lindex $g 3] - [lindex $g 1] - [u $w]}]
        if {$excess == 1} {
            box values -100000 [expr {[lindex $g 3] - 1}] 100000 [lindex $g 3]
            erase $diff
            erase $gate
            box values [lindex $g 0] [expr {[lindex $g 3] - 1}] [lindex $g 2] [lindex $g 3]
            paint poly
            set g [lreplace $g 3 3 [expr {[lindex $g 3] - 1}]]
        } elseif {$excess != 0} {
            error "$model w=$w: channel drawn [expr {$excess * 0.005}] um off"
        }
        select clear
        box values -100000 -100000 100000 100000
        select area $cont
        set c [select bbox]
        select clear
        set p {0 0 0 0}
        catch {select area pc; set p [select bbox]}
        select clear
        load flash_slice
        dict set cells $key [list $name $g $c $p]
    }
    lassign [dict get $cells $key] name g c p
    set ylo [expr {[lindex $g 1] / 200.0}]
    set yhi [expr {[lindex $g 3] / 200.0}]
    if {$align eq "b"} {set oy [expr {$y - $ylo}]} else {set oy [expr {$y - $yhi}]}
    box values 0 0 0 0
    if {$flip} {
        getcell $name v child 0 0 parent [u $x] [u [fy $oy]]
    } else {
        getcell $name child 0 0 parent [u $x] [u $oy]
    }
    set nf [dict get $opts nf]
    set c0 [expr {$x + ([lindex $c 0] + 17) / 200.0}]
    set c1 [expr {$x + ([lindex $c 2] - 17) / 200.0}]
    set step [expr {$nf > 0 ? ($c1 - $c0) / $nf : 0}]
    set cx {}
    for {set k 0} {$k <= $nf} {incr k} {lappend cx [expr {$c0 + $k * $step}]}
    set gx {}
    for {set k 0} {$k < $nf} {incr k} {lappend gx [expr {$c0 + ($k + 0.5) * $step}]}
    return [dict create x $x l $l nf $nf cx $cx gx $gx \
        yb [expr {$oy + $ylo}] yt [expr {$oy + $yhi}] \
        pt [expr {$oy + ([lindex $p 3] - 17) / 200.0}] pb [expr {$oy + ([lindex $p 1] + 17) / 200.0}]]
}
proc cx {d k} {
    set l [dict get $d cx]
    if {$k eq "end"} {return [lindex $l end]}
    return [lindex $l $k]
}
proc gx {d k} {lindex [dict get $d gx] $k}

# STRIPS AND PINS
# Every source or drain is a vertical met1 strip over its contact; gates come out either
# between the nfets and pfets (a pin strip right of the gate) or on the rail side, on the
# generator's own met1 pad.
proc to_vss {d k} {global vss_top; vw m1 [cx $d $k] 0.1 [dict get $d yb] 0.23}
proc to_vdd {d k} {global axis; vw m1 [cx $d $k] [dict get $d yt] $axis 0.23}
proc pin_x {d {k 0}} {expr {[gx $d $k] - [dict get $d l] / 2.0 - 0.145 + 0.55}}
proc npin {d y2 {k 0}} {
    # nfet gate pad above the channel: li to an mcon right of the gate, met1 up to y2
    set x [pin_x $d $k]
    set p [dict get $d pt]
    rect li [expr {[gx $d $k] - 0.085}] [expr {$p - 0.085}] [expr {$x + 0.085}] [expr {$p + 0.105}]
    mcon $x [expr {$p + 0.02}]
    rect m1 [expr {$x - 0.13}] [expr {$p - 0.125}] [expr {$x + 0.13}] $y2
    return $x
}
proc ppin {d y1 {k 0}} {
    set x [pin_x $d $k]
    set p [dict get $d pb]
    rect li [expr {[gx $d $k] - 0.085}] [expr {$p - 0.105}] [expr {$x + 0.085}] [expr {$p + 0.085}]
    mcon $x [expr {$p - 0.02}]
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] [expr {$p + 0.125}]
    return $x
}
proc glink {n p {k 0}} {vw li [gx $n $k] [dict get $n pt] [dict get $p pb] 0.17}
proc dlink {n p k} {
    # one strip over contact k of both devices, 0.26 wide so that vias land anywhere on it
    set a [cx $n $k]
    set b [cx $p $k]
    set x1 [expr {min($a, $b) - 0.115}]
    set x2 [expr {max($a, $b) + 0.115}]
    if {$x2 - $x1 < 0.26} {
        if {$k == 0} {set x1 [expr {$x2 - 0.26}]} else {set x2 [expr {$x1 + 0.26}]}
    }
    rect m1 $x1 [dict get $n yb] $x2 [dict get $p yt]
    return [expr {($x1 + $x2) / 2.0}]
}
proc bridge {d1 k1 d2 k2 y1 y2} {rect m1 [expr {[cx $d1 $k1] - 0.115}] $y1 [expr {[cx $d2 $k2] + 0.115}] $y2}
proc npad {d y {k 0}} {
    # nfet gate pad below the channel down to a track at y
    set x [gx $d $k]
    vw m1 $x [expr {$y - 0.16}] [dict get $d pb] 0.26
    via1 $x $y
}
proc ppad {d y {k 0}} {
    set x [gx $d $k]
    vw m1 $x [dict get $d pt] [expr {$y + 0.16}] 0.26
    via1 $x $y
}

# CELLS OF ONE COLUMN
proc inv {x wn wp {gate li} {nalign b}} {
    global ynb ypt y_ntop
    if {$nalign eq "t"} {
        set n [fet sky130_fd_pr__nfet_01v8 $wn 0.15 $x $y_ntop t]
    } else {
        set n [fet sky130_fd_pr__nfet_01v8 $wn 0.15 $x $ynb b]
    }
    set p [fet sky130_fd_pr__pfet_01v8 $wp 0.15 $x $ypt t topc 0 botc 1]
    to_vss $n 1
    to_vdd $p 1
    set y [dlink $n $p 0]
    if {$gate eq "li"} {
        glink $n $p
        set a [npin $n [expr {[dict get $p yb] - 0.14}]]
    } else {
        set a [npin $n [expr {[dict get $p pb] + 0.125}]]
        ppin $p [expr {[dict get $p pb] - 0.2}]
    }
    return [dict create n $n p $p a $a y $y]
}
proc tg {x nmodel wn ln pmodel wp lp} {
    global ynb ypt
    set n [fet $nmodel $wn $ln $x $ynb b topc 0 botc 1 viagate 100]
    set p [fet $pmodel $wp $lp $x $ypt t topc 1 botc 0 viagate 100]
    set a [dlink $n $p 0]
    set b [dlink $n $p 1]
    return [dict create n $n p $p a $a b $b]
}

# SETUP
set out_dir [file normalize $out_dir]
cd $out_dir
drc off
snap internal
cellname create flash_slice
load flash_slice
box values 0 0 0 0

set w_clk 0.14          ;# clocked tracks: narrow, to keep their neighbours apart
set ycross 4.4          ;# chopper inputs, on the A strips
set ycross2 4.82
set yga1 2.4            ;# chopper outputs, on the B strips
set yga2 3.24
set cp [expr {max(1.25, max($chop_ln, $chop_lp) + 0.9)}]   ;# chopper column pitch
proc both {script} {
    global flip
    set flip 0
    uplevel 1 $script
    set flip 1
    uplevel 1 $script
    set flip 0
}

# CHOPPER
# A switch is chop_f columns, each a transmission gate, alternately turned so that the
# inner strips pair up: A (the chopper input) inside, B (the latch gate) outside.
proc tgc {x en enb} {
    global chop_wn chop_ln chop_wp chop_lp chop_f cp ypt ynb
    set wn [expr {double($chop_wn) / $chop_f}]
    set wp [expr {double($chop_wp) / $chop_f}]
    set a {}
    set b {}
    set prev {}
    for {set k 0} {$k < $chop_f} {incr k} {
        set c [tg [expr {$x + $k * $cp}] sky130_fd_pr__nfet_01v8_lvt $wn $chop_ln sky130_fd_pr__pfet_01v8_lvt $wp $chop_lp]
        npad [dict get $c n] $en
        ppad [dict get $c p] $enb
        if {$k % 2 == 0} {set left b; set right a} else {set left a; set right b}
        if {$prev ne ""} {
            rect m1 [expr {$prev - 0.13}] $ynb [expr {[dict get $c a] + 0.13}] $ypt
            lappend $left [expr {($prev + [dict get $c a]) / 2.0}]
        } else {
            lappend $left [dict get $c a]
        }
        set prev [dict get $c b]
        if {$k == $chop_f - 1} {lappend $right $prev}
    }
    return [dict create a $a b $b x2 [expr {$x + ($chop_f - 1) * $cp}]]
}

set x_ga2d 1.0
set x_ga2s [expr {$x_ga2d + $chop_f * $cp + 1.0}]
set x_u1 [expr {$x_ga2s - ($cp + 1.0) / 2.0 - 0.35}]
set x_u2 [expr {$x_u1 + 0.7}]
set x_q [expr {$x_ga2s + $chop_f * $cp + 0.3}]
set x_qb [expr {$x_q + 0.7}]
set x_ga1d [expr {$x_qb + 1.2}]
set x_v1 [expr {$x_ga1d + $chop_f * $cp + 0.15}]
set x_v2 [expr {$x_v1 + 0.7}]
set x_ga1s [expr {$x_v2 + 1.1}]
both {
    set ga2d [tgc $x_ga2d $yl2 $yu1]
    set ga2s [tgc $x_ga2s $yl1 $yu2]
    set ga1d [tgc $x_ga1d $yl2 $yu1]
    set ga1s [tgc $x_ga1s $yl1 $yu2]
    set chop_end [expr {[dict get $ga1s x2] + 0.6}]
    foreach y [list $yl1 $yl2 $yu1 $yu2] {hw m2 $y [expr {$x_ga2d - 0.2}] [expr {$chop_end - 0.2}] $w_clk}
    foreach y [list $yl1 $yu1] {via2 $x_q $y}
    foreach y [list $yl2 $yu2] {via2 $x_qb $y}
    foreach x [concat [dict get $ga2d b] [dict get $ga2s b]] {via1 $x $yga2}
    foreach x [concat [dict get $ga1d b] [dict get $ga1s b]] {via1 $x $yga1}
    hw m2 $yga1 [lindex [dict get $ga1d b] 0] [lindex [dict get $ga1s b] end]
}
vw m3 $x_q $yl1 [expr {$pitch - $yl1}] 0.34
vw m3 $x_qb $yl2 [expr {$pitch - $yl2}] 0.34

# Chopper inputs. The tracks of the two halves are mirror images and each reaches both
# vertical lines of its pair, so a net and its partner differ only in which line they use.
set a_ga2s [lindex [dict get $ga2s a] end]
set a_ga1d [lindex [dict get $ga1d a] 0]
set a_ga1s [lindex [dict get $ga1s a] end]
both {
    hw m2 $ycross 0 $x_u2
    hw m2 $ycross2 $x_u1 $a_ga2s
    hw m2 $ycross $a_ga1d $x_v2
    hw m2 $ycross2 $x_v1 $a_ga1s
    foreach sw [list $ga2d $ga1d] {foreach x [dict get $sw a] {via1 $x $ycross}}
    foreach sw [list $ga2s $ga1s] {foreach x [dict get $sw a] {via1 $x $ycross2}}
}
proc climb {x y1 y2} {
    global flip
    set flip 0
    via2 $x $y1
    via2 $x $y2
    vw m3 $x $y1 $y2 0.34
}
set top $pitch
climb $x_u1 $ycross [expr {$top - $ycross2}]
climb $x_u2 $ycross2 [expr {$top - $ycross}]
pin_label RJ m2 0.1 $ycross 1
pin_label RK m2 0.1 [expr {$top - $ycross}] 1
foreach net {VHP VHN} x_line [list $x_v1 $x_v2] y1 [list $ycross $ycross2] y2 [list $ycross2 $ycross] {
    via2 $x_line $y1
    via2 $x_line [expr {$top - $y2}]
    vw m3 $x_line 0 $pitch 0.34
    pin_label $net m3 $x_line 0.3 1
}

# FIRST LATCH AND TRIM
# Lower half from the chopper on: climbs of the chopper outputs, tails, climbs of SA and SB,
# guard ring, input pairs between dummies with the neutralisation over them, regeneration
# column with the climbs of OUTN and OUTP over its own strips, precharge columns, DONEY
# buffer, trim units, climb of SH, other side of the ring. Every fF on X, Y, OUTP or OUTN
# slows the decision (about 0.04 ns each at tt, 85 C), so X is one narrow track with no
# neighbour, OUTN and OUTP never run side by side, DONEY crosses the latch above the pfets
# and the strobe comes in on the axis.
set y_sa 1.98
set y_sb 2.4            ;# and TA in the tails
set y_x 3.24
set y_dvss 3.21         ;# sources of the trim drivers, on a VSS track under the units
set y_drv 3.1           ;# trim drivers' nfets start here, 0.38 um of implant gap over 0.6 um units
set y_nt 4.3            ;# neutralisation, over the input pairs
set y_vbn 4.34
set y_phat 4.76         ;# strobe into the tails
set y_ntop 5.3          ;# regeneration, late discharge and buffer nfets end here, near their pfets
set y_ldg 5.66          ;# late discharge gate, from the buffer beside it
set y_ga2 6.4
set y_gb1 6.82
set y_pha 6.14          ;# strobe into the latch
set y_outp 6.08         ;# OUTP into the regeneration column
set y_outn 6.92
set y_done 7.6
set y_trx $yl2          ;# X under the trim capacitors

proc vtaps {x} {
    # one side of the guard ring: substrate taps up to the well, well taps above it
    global well_bot axis
    vtap p $x 0.6 [expr {$well_bot - 0.55}]
    rect li [expr {$x - 0.085}] 0.21 [expr {$x + 0.085}] 0.6
    rect psd [expr {$x - 0.085}] 0.21 [expr {$x + 0.085}] 0.6
    vtap n $x [expr {$well_bot + 0.35}] [expr {$axis - 0.45}]
    rect li [expr {$x - 0.085}] [expr {$axis - 0.45}] [expr {$x + 0.085}] $axis
    rect nsd [expr {$x - 0.085}] [expr {$axis - 0.45}] [expr {$x + 0.085}] $axis
}
proc dummy {x} {
    global in_w in_f in_l ynb
    set d [fet sky130_fd_pr__nfet_01v8_lvt [expr {double($in_w) / $in_f}] $in_l $x $ynb b topc 0 botc 1]
    to_vss $d 0
    to_vss $d 1
    vw li [gx $d 0] 0.21 [dict get $d pb] 0.17
    return $d
}
proc neutral {x} {
    # one diffusion over the pairs, fingers a b b a (a = xna2 on GA2, b = xnb1 on GB1), every
    # contact on X: straight down to the pairs' X contacts, the others over a strip under
    # the channel; the gate pads rise to their tracks
    global nt_w nt_l nt_f y_nt y_ga2 y_gb1
    set nf [expr {2 * $nt_f}]
    set d [fet sky130_fd_pr__nfet_01v8_lvt [expr {double($nt_w) / $nt_f}] $nt_l $x $y_nt b nf $nf viagate 100]
    for {set k 0} {$k <= $nf} {incr k} {vw m1 [cx $d $k] 3.95 $y_nt 0.23}
    rect m1 [expr {[cx $d 0] - 0.115}] 3.95 [expr {[cx $d end] + 0.115}] 4.18
    for {set k 0} {$k < $nf} {incr k} {
        if {$k % 4 == 0 || $k % 4 == 3} {ppad $d $y_ga2 $k} else {ppad $d $y_gb1 $k}
    }
    return $d
}
proc trimcap {x w l} {
    # capacitor with its gate pad down to X, drain and source joined over the channel
    global ynb y_trx
    set c [fet sky130_fd_pr__nfet_01v8_lvt $w $l $x $ynb b topc 0 botc 1 viagate 100]
    foreach k {0 1} {vw m1 [cx $c $k] $ynb 2.78 0.23}
    rect m1 [expr {[cx $c 0] - 0.115}] 2.55 [expr {[cx $c 1] + 0.115}] 2.78
    npad $c $y_trx
    return $c
}
proc trimunit {x w l} {
    # one column: the capacitor, its driver's nfet above it, the driver's pfet in the well
    global ypt y_drv y_dvss
    set c [trimcap $x $w $l]
    set n [fet sky130_fd_pr__nfet_01v8 0.42 0.15 $x $y_drv b]
    set p [fet sky130_fd_pr__pfet_01v8 0.84 0.15 $x $ypt t topc 0 botc 1]
    rect m1 [expr {[cx $n 0] - 0.115}] 2.55 [expr {[cx $n 0] + 0.115}] $y_drv
    dlink $n $p 0
    glink $n $p
    to_vdd $p 1
    via1 [cx $n 1] $y_dvss
    return [npin $n [expr {[dict get $p yb] - 0.14}]]
}

set x_j [expr {$chop_end + 0.3}]
set x_g2 [expr {$x_j + 0.7}]
# climbs of the chopper outputs, ordered GB1 GA2 GB2 GA1 so that each has its partner's
# neighbours mirrored
set x_c4 [expr {$x_g2 + 1.5}]
set x_c1 [expr {$x_c4 + 1.4}]
set x_c2 [expr {$x_c1 + 1.4}]
set x_c3 [expr {$x_c2 + 1.4}]
set x_tail [expr {$x_c3 + 1.5}]
set tail_pitch [expr {max(1.0, max($ca_l, $ta_l) + 0.85)}]
set tail_end [expr {$x_tail + ($ca_f + $ta_f) * $tail_pitch}]
set x_vbn [expr {$tail_end + 0.2}]
set x_pj [expr {$x_vbn + 0.7}]
set x_sa [expr {$x_pj + 1.5}]
set x_sb [expr {$x_sa + 2.0}]
set x_ring1 [expr {$x_sb + 2.1}]   ;# SB's climb over 8 um from that of OUTN, as for the strobe
set x_dl [expr {$x_ring1 + 0.9}]
set in_nf [expr {2 * $in_f}]
set in_p [expr {$in_l + 0.29}]
set x_ab [expr {$x_dl + 0.9 + $in_nf * $in_p / 2.0}]
set x_dr [expr {$x_ab + $in_nf * $in_p / 2.0 + 0.9}]
set x_la [expr {$x_dr + 1.2}]
set x_c7 [expr {$x_la - 0.3}]       ;# OUTN climbs over its own strip
set x_c8 [expr {$x_la + 0.34}]      ;# OUTP climbs over its own pin
set x_lb [expr {$x_la + 1.0}]
set x_lc [expr {$x_lb + 1.0}]
set x_ld [expr {$x_lc + 1.0}]
set x_xj [expr {$x_ld + 0.9}]
set x_vl [expr {$x_xj + 0.7}]
set trim_pitch [expr {max(1.25, max($trim_l, $half_l) + 0.85)}]
set x_trim [expr {$x_vl + 0.85}]
# The strobe climbs to the axis over the trim units, more than the extraction's 8 um halo
# from the climbs of OUTN and OUTP: the nearer climb shields the other, so a strobe line
# within the halo couples into one output only (0.1 fF at 4.7 um, 0.25 fF at 2 um).
set x_pc [expr {$x_trim + 3.5 * $trim_pitch}]
set x_half [expr {$x_trim + [llength $trim_w] * $trim_pitch}]
set x_vr [expr {$x_half + 0.85}]
set x_shc [expr {$x_vr + 0.7}]
set x_ring2 [expr {$x_shc + 1.2}]
set x_dj [expr {$x_ring2 + 0.7}]
set x_dh [expr {$x_dj + 0.9}]

# TAILS
# Cascodes then switches, one column a finger, turned so that neighbouring strips of one
# net sit side by side and are joined.
both {
    set cols {}
    set x $x_tail
    for {set k 0} {$k < $ca_f} {incr k} {
        if {$k % 2} {set lr {TA SA}} else {set lr {SA TA}}
        lappend cols [list $x ca [expr {double($ca_w) / $ca_f}] $ca_l {*}$lr]
        set x [expr {$x + $tail_pitch}]
    }
    for {set k 0} {$k < $ta_f} {incr k} {
        if {$k % 2} {set lr {VSS TA}} else {set lr {TA VSS}}
        lappend cols [list $x ta [expr {double($ta_w) / $ta_f}] $ta_l {*}$lr]
        set x [expr {$x + $tail_pitch}]
    }
    set prev {}
    set vbn_pins {}
    set sa_first {}
    set ta_first {}
    set pha_first {}
    foreach c $cols {
        lassign $c x kind w l left right
        if {$kind eq "ca"} {
            set d [fet sky130_fd_pr__nfet_01v8_lvt $w $l $x $ynb b]
        } else {
            set d [fet sky130_fd_pr__nfet_01v8 $w $l $x $ynb b]
        }
        foreach k {0 1} net [list $left $right] {
            switch $net {
                SA {via1 [cx $d $k] $y_sa; if {$sa_first eq ""} {set sa_first [cx $d $k]}}
                TA {via1 [cx $d $k] $y_sb; if {$ta_first eq ""} {set ta_first [cx $d $k]}; set ta_last [cx $d $k]}
                VSS {to_vss $d $k}
            }
        }
        if {$prev ne "" && [lindex $prev 1] eq $left} {
            rect m1 [expr {[lindex $prev 0] - 0.115}] $ynb [expr {[cx $d 0] + 0.115}] [dict get $d yt]
        }
        set prev [list [cx $d 1] $right]
        if {$kind eq "ca"} {
            set p [npin $d [expr {$y_vbn + 0.16}]]
            lappend vbn_pins $p
            via1 $p $y_vbn
        } else {
            set p [npin $d [expr {$y_phat + 0.16}]]
            via1 $p $y_phat
            if {$pha_first eq ""} {set pha_first $p}
        }
    }
    hw m2 $y_sb $ta_first $ta_last
    hw m2 $y_vbn [lindex $vbn_pins 0] $x_vbn
    via2 $x_vbn $y_vbn
    hw m2 $y_phat $pha_first $x_pj
}
vw m3 $x_vbn 0 $pitch 0.34
pin_label VBN m3 $x_vbn 0.3 1

both {
    vtaps $x_ring1

    # input pairs: fingers a b b a a b b a ..., a = xa1 (GA1), b = xb2 (GB2), drains on X
    set ab [fet sky130_fd_pr__nfet_01v8_lvt [expr {double($in_w) / $in_f}] $in_l $x_ab $ynb b nf $in_nf topc 0 botc 1 viagate 100]
    dummy $x_dl
    dummy $x_dr
    set sb {}
    set xs {}
    for {set k 0} {$k <= $in_nf} {incr k} {
        if {$k % 2} {
            via1 [cx $ab $k] $y_x
            lappend xs [cx $ab $k]
        } elseif {($k / 2) % 2 == 0} {
            via1 [cx $ab $k] $y_sa
            set sa_last [cx $ab $k]
        } else {
            via1 [cx $ab $k] $y_sb
            lappend sb [cx $ab $k]
        }
    }
    set a_last 0
    set b_last 0
    for {set k 0} {$k < $in_nf} {incr k} {
        if {$k % 4 == 0 || $k % 4 == 3} {
            npad $ab $yl1 $k
            set a_last [gx $ab $k]
        } else {
            npad $ab $yl2 $k
            set b_last [gx $ab $k]
        }
    }
    hw m2 $y_sa $sa_first $sa_last
    hw m2 $y_sb $x_sa [lindex $sb end]

    # neutralisation over the pairs, its contacts on theirs
    set nt [neutral $x_ab]
    foreach x $xs {vw m1 $x 3.7 4.18 0.23}
    set pin_na [gx $nt [expr {2 * $nt_f - 1}]]
    set pin_nb [gx $nt [expr {2 * $nt_f - 2}]]

    # column A: xn3 under xp5, gates on OUTP by one pin from pad to pad, drains on OUTN
    set n3 [fet sky130_fd_pr__nfet_01v8 $rn_w $rn_l $x_la $y_ntop t]
    set p5 [fet sky130_fd_pr__pfet_01v8 $rp_w $rp_l $x_la $ypt t topc 0 botc 1]
    set outn [dlink $n3 $p5 0]
    to_vdd $p5 1
    set pin_a [npin $n3 [expr {[dict get $p5 pb] + 0.125}]]
    ppin $p5 [expr {[dict get $p5 pb] - 0.2}]

    # column B: xdx under xpx, both on X; DONEY below the strobe on the gate pins
    set dx [fet sky130_fd_pr__nfet_01v8 $ld_w $ld_l $x_lb $y_ntop t]
    set px [fet sky130_fd_pr__pfet_01v8 $px_w $px_l $x_lb $ypt t topc 0 botc 1]
    set xb [dlink $dx $px 0]
    to_vdd $px 1
    set pin_b [npin $dx [expr {$y_ldg + 0.16}]]
    ppin $px [expr {$y_ldg + 0.3}]
    bridge $n3 1 $dx 0 [expr {$y_ntop - min($rn_w, $ld_w)}] $y_ntop
    vw m1 $xb [expr {$y_x - 0.16}] [dict get $dx yb] 0.26

    # column C: xsx under xpn, gates on the strobe
    set sx [fet sky130_fd_pr__nfet_01v8 $ld_w $ld_l $x_lc $y_ntop t]
    set pn [fet sky130_fd_pr__pfet_01v8 $po_w $po_l $x_lc $ypt t topc 0 botc 1]
    glink $sx $pn
    to_vss $sx 1
    to_vdd $pn 1
    set pin_c [npin $sx [expr {[dict get $pn yb] - 0.14}]]
    bridge $dx 1 $sx 0 [expr {$y_ntop - $ld_w}] $y_ntop
    set on_c [expr {[cx $pn 0] - 0.015}]
    vw m1 $on_c [expr {$y_outn - 0.16}] [dict get $pn yt] 0.26

    # the buffer from OUTN to DONEY, one pin from gate pad to gate pad so that no li runs
    # beside the output strip, which is carried up to the track over the pfets
    set bd [inv $x_ld 0.42 0.84 pin t]
    vw m1 [dict get $bd y] 7.9 [expr {$yu2 + 0.16}] 0.26

    # trim units, the half unit last, and the VSS straps of their drivers at both ends
    set x $x_trim
    for {set k 0} {$k < [llength $trim_w]} {incr k} {
        lappend drv_pins [trimunit $x [lindex $trim_w $k] $trim_l]
        set x [expr {$x + $trim_pitch}]
    }
    set h [trimcap $x_half $half_w $half_l]
    via1 [cx $h 1] 2.665
    hw m2 2.665 [cx $h 1] $x_shc
    foreach x [list $x_vl $x_vr] {
        vw m1 $x 0.1 [expr {$y_dvss + 0.16}] 0.26
        via1 $x $y_dvss
    }
    hw m2 $y_dvss $x_vl $x_vr
    hw m2 $y_trx [expr {$x_xj - 0.1}] $x_half
    vtaps $x_ring2

    # X: the pairs, the precharge column, then down to the trim units
    foreach x [list $xb $x_xj] {via1 $x $y_x}
    hw m2 $y_x [lindex $xs 0] $x_xj 0.14
    vw m1 $x_xj [expr {$y_trx - 0.16}] [expr {$y_x + 0.16}] 0.26
    via1 $x_xj $y_trx

    # strobe into the latch columns, from its climb over the trim units
    foreach p [list $pin_b $pin_c] {via1 $p $y_pha}
    hw m2 $y_pha $pin_b $x_pc
    foreach x [list $outn $on_c [dict get $bd a]] {via1 $x $y_outn}
    hw m2 $y_outn $x_c7 [dict get $bd a]
    via1 $pin_a $y_outp
    hw m2 $y_outp $x_c7 $pin_a
    foreach x [list $pin_b [dict get $bd y]] {via1 $x $y_ldg}
    hw m2 $y_ldg $pin_b [dict get $bd y]
    via1 [dict get $bd y] $yu2
    hw m2 $yu2 [dict get $bd y] $x_dj
    via1 $x_dj $yu2
    vw m1 $x_dj [expr {$y_done - 0.16}] [expr {$yu2 + 0.16}] 0.26
    via1 $x_dj $y_done
}
foreach x [list $x_pj $x_pc] y [list $y_phat $y_pha] {
    climb $x $y [expr {$top - $y}]
    via2 $x $axis
}

# CROSSINGS OF THE AXIS
# A net that reaches both halves has a partner that is its mirror image. Their tracks are
# mirror images too, each long enough to reach both climbs; only the climbs, side by side
# in a gap with nothing else under them, tell the partners apart.
set b_first [lindex [dict get $ga2d b] 0]
both {
    # GA1 and GA2 leave the chopper at its own heights and jog to theirs
    vw m1 $x_j [expr {$yl1 - 0.16}] [expr {$yga1 + 0.16}] 0.26
    via1 $x_j $yl1
    via1 $x_j $yga1
    hw m2 $yga1 [lindex [dict get $ga1d b] 0] $x_j
    vw m1 $x_g2 [expr {$yga2 - 0.16}] [expr {$y_ga2 + 0.16}] 0.26
    via1 $x_g2 $yga2
    via1 $x_g2 $y_ga2
    hw m2 $yga2 $b_first $x_g2
    hw m2 $y_ga2 $x_g2 $pin_na
    hw m2 $yl2 $x_c1 $b_last
    hw m2 $yl1 [expr {$x_j - 0.1}] $a_last
    hw m2 $y_gb1 $x_c4 $pin_nb
}
climb $x_c1 $y_ga2 [expr {$top - $yl2}]
climb $x_c2 $yl2 [expr {$top - $y_ga2}]
climb $x_c3 $yl1 [expr {$top - $y_gb1}]
climb $x_c4 $y_gb1 [expr {$top - $yl1}]
climb $x_sa $y_sa [expr {$top - $y_sb}]
climb $x_sb $y_sb [expr {$top - $y_sa}]
climb $x_c7 $y_outn [expr {$top - $y_outp}]
climb $x_c8 $y_outp [expr {$top - $y_outn}]
climb $x_shc 2.665 [expr {$top - 2.665}]

# TH driver, upper half, beside the climb of SH
set flip 1
set dh [inv $x_dh 0.42 0.84]
via1 [dict get $dh y] 2.665
hw m2 2.665 $x_shc [dict get $dh y]
pin_label TH m1 [dict get $dh a] 4.0 1
set flip 0

# LOGIC CELLS
proc dtg {x en enb {w 0.42}} {
    set c [tg $x sky130_fd_pr__nfet_01v8 $w 0.15 sky130_fd_pr__pfet_01v8 $w 0.15]
    npad [dict get $c n] $en
    ppad [dict get $c p] $enb
    return $c
}
proc latch {x} {
    # Columns: xn3/xp5, xi1/xpx, xt/xpn, xi2/xpy, xn4/xp6, xpp. Tracks: Y 2.0, S 2.4,
    # OUTN 5.24, OUTP 5.66, strobe 6.5; inputs on their pins between 2.95 and 4.6.
    global ynb ypt
    set n3 [fet sky130_fd_pr__nfet_01v8 1 0.15 $x $ynb b]
    set p5 [fet sky130_fd_pr__pfet_01v8 1 0.15 $x $ypt t topc 0 botc 1]
    glink $n3 $p5
    set outn [dlink $n3 $p5 0]
    to_vdd $p5 1
    set g1 [npin $n3 [expr {[dict get $p5 yb] - 0.14}]]

    set x2 [expr {$x + 1.0}]
    set i1 [fet sky130_fd_pr__nfet_01v8 1 0.15 $x2 $ynb b]
    set px [fet sky130_fd_pr__pfet_01v8 0.42 0.15 $x2 $ypt t topc 0 botc 1]
    dlink $i1 $px 0
    to_vdd $px 1
    set inp [npin $i1 4.6]
    set s2 [ppin $px 4.74]
    bridge $n3 1 $i1 0 $ynb [expr {$ynb + 1}]

    set x3 [expr {$x + 2.0}]
    set t [fet sky130_fd_pr__nfet_01v8 2 0.15 $x3 $ynb b]
    set pn [fet sky130_fd_pr__pfet_01v8 0.42 0.15 $x3 $ypt t topc 0 botc 1]
    glink $t $pn
    to_vss $t 1
    to_vdd $pn 1
    set s3 [npin $t [expr {[dict get $pn yb] - 0.14}]]
    bridge $i1 1 $t 0 $ynb [expr {$ynb + 1}]
    set on3 [expr {[cx $pn 0] - 0.015}]
    vw m1 $on3 5.0 [dict get $pn yt] 0.26

    set x4 [expr {$x + 3.0}]
    set i2 [fet sky130_fd_pr__nfet_01v8 1 0.15 $x4 $ynb b]
    set py [fet sky130_fd_pr__pfet_01v8 0.42 0.15 $x4 $ypt t topc 0 botc 1]
    set yst [dlink $i2 $py 0]
    to_vdd $py 1
    set inn [npin $i2 4.6]
    set s4 [ppin $py 4.74]

    set x5 [expr {$x + 4.0}]
    set n4 [fet sky130_fd_pr__nfet_01v8 1 0.15 $x5 $ynb b]
    set p6 [fet sky130_fd_pr__pfet_01v8 1 0.15 $x5 $ypt t topc 0 botc 1]
    glink $n4 $p6
    set outp [dlink $n4 $p6 0]
    to_vdd $p6 1
    set g5 [npin $n4 [expr {[dict get $p6 yb] - 0.14}]]

    set x6 [expr {$x + 5.0}]
    set pp [fet sky130_fd_pr__pfet_01v8 0.42 0.15 $x6 $ypt t topc 0 botc 1]
    to_vdd $pp 1
    set s6 [ppin $pp 4.74]
    set op6 [expr {[cx $pp 0] - 0.015}]
    vw m1 $op6 5.4 [dict get $pp yt] 0.26

    foreach x [list [cx $i1 1] [cx $i2 1]] {via1 $x 2.4}
    hw m2 2.4 [cx $i1 1] [cx $i2 1]
    foreach x [list $yst [cx $n4 1]] {via1 $x 2.0}
    hw m2 2.0 $yst [cx $n4 1]
    foreach x [list $outn $on3 $g5] {via1 $x 5.24}
    hw m2 5.24 $outn $g5
    foreach x [list $g1 $outp $op6] {via1 $x 5.66}
    hw m2 5.66 $g1 $op6
    foreach x [list $s2 $s3 $s4 $s6] {via1 $x 6.5}
    hw m2 6.5 $s2 $s6
    return [dict create inp $inp inn $inn outn $outn outp $outp op6 $op6 g5 $g5 stb $s2 stb2 $s6]
}
proc nand2 {x} {
    # Columns: the A input's pair with the output strip, then the B input's pair; the
    # output reaches the second pfet on its strip extended to 5.0.
    global ynb ypt
    set na [fet sky130_fd_pr__nfet_01v8 0.84 0.15 $x $ynb b]
    set pa [fet sky130_fd_pr__pfet_01v8 0.42 0.15 $x $ypt t topc 0 botc 1]
    glink $na $pa
    set y [dlink $na $pa 0]
    to_vdd $pa 1
    set ga [npin $na [expr {[dict get $pa yb] - 0.14}]]
    set x2 [expr {$x + 1.0}]
    set nb [fet sky130_fd_pr__nfet_01v8 0.84 0.15 $x2 $ynb b]
    set pb [fet sky130_fd_pr__pfet_01v8 0.42 0.15 $x2 $ypt t topc 0 botc 1]
    glink $nb $pb
    to_vss $nb 1
    to_vdd $pb 1
    set gb [npin $nb [expr {[dict get $pb yb] - 0.14}]]
    bridge $na 1 $nb 0 $ynb [expr {$ynb + 0.84}]
    set ye [expr {[cx $pb 0] - 0.015}]
    vw m1 $ye 5.0 [dict get $pb yt] 0.26
    return [dict create y $y ye $ye a $ga b $gb]
}

# HOLD LATCHES, SECOND AND THIRD LATCHES, SR LATCH AND CHOPPER FLOP
# The chain runs in the lower half; the second hold switch, the flop and the SR latch
# run in the upper half. Phase tracks: PHA under the nfets and over the pfets nearest the
# devices, PHB outside them.
set x_dig [expr {$x_dh + 0.8}]
set x_phb [expr {$x_dig + 0.2}]
set x_phal [expr {$x_phb - 1.4}]   ;# PHA's line apart from PHB's: they switch against each other
set x_h [expr {$x_phb + 1.7}]
set x_l2 [expr {$x_h + 1.0}]
set x_l3 [expr {$x_l2 + 10.0}]
set x_cr1 [expr {$x_l2 - 0.5}]
set x_cr2 [expr {$x_l3 + 0.65}]
set x_stb3 [expr {$x_l3 + 1.65}]
set x_cr3 [expr {$x_l3 + 2.65}]
# the chopper drivers take seven columns after the third latch and seven after the DOUT
# buffer, so the slice ends seven columns later than the SR latch's output
set x_end [expr {$x_l3 + 16.4}]

both {
    foreach y [list $yl1 $yu1] {hw m2 $y [expr {$x_phal - 0.2}] [expr {$x_l3 + 7.2}] $w_clk}
    foreach y [list $yl2 $yu2] {hw m2 $y [expr {$x_phb - 0.2}] [expr {$x_l3 + 7.2}] $w_clk}
    foreach y [list $yl1 $yu1] {via2 $x_phal $y}
    foreach y [list $yl2 $yu2] {via2 $x_phb $y}
    set h1 [dtg $x_h $yl1 $yu2]
    via1 [dict get $h1 a] $y_done
}
foreach x [list $x_phb $x_phal] net {PHB PHA} {
    vw m3 $x 0 $pitch 0.34
    pin_label $net m3 $x 0.3 1
}
both {hw m2 $y_done $x_dj [dict get $h1 a]}

# PHA to the first latch: one track on the axis, equally far from both halves
hw m2 $axis $x_pj $x_phal $w_clk
via2 $x_phal $axis

# lower half: second latch and its buffers, second hold switches, third latch
set flip 0
via1 [dict get $h1 b] 3.24
set l2 [latch $x_l2]
via1 [dict get $l2 inp] 3.24
hw m2 3.24 [dict get $h1 b] [dict get $l2 inp]
via1 [dict get $l2 inn] 3.66
hw m2 3.66 $x_cr1 [dict get $l2 inn]
via2 $x_cr1 3.66
via2 $x_phb 6.5
hw m2 6.5 $x_phb [dict get $l2 stb]
set b2p [inv [expr {$x_l2 + 6.0}] 0.42 0.84]
set b2n [inv [expr {$x_l2 + 7.0}] 0.42 0.84]
via1 [dict get $b2p a] 5.66
hw m2 5.66 [dict get $l2 op6] [dict get $b2p a]
via1 [dict get $b2n a] 5.24
hw m2 5.24 [dict get $l2 g5] [dict get $b2n a]
set h2p [dtg [expr {$x_l2 + 8.0}] $yl2 $yu1]
set h2n [dtg [expr {$x_l2 + 9.0}] $yl2 $yu1]
via1 [dict get $b2n y] 2.4
via1 [dict get $h2p a] 2.4
hw m2 2.4 [dict get $b2n y] [dict get $h2p a]
via1 [dict get $b2p y] 2.0
via1 [dict get $h2n a] 2.0
hw m2 2.0 [dict get $b2p y] [dict get $h2n a]
set l3 [latch $x_l3]
via1 [dict get $h2p b] 3.24
via1 [dict get $l3 inp] 3.24
hw m2 3.24 [dict get $h2p b] [dict get $l3 inp]
via1 [dict get $h2n b] 3.66
via1 [dict get $l3 inn] 3.66
hw m2 3.66 [dict get $h2n b] [dict get $l3 inn]
via2 $x_stb3 6.5
via2 $x_stb3 $yu1
vw m3 $x_stb3 6.5 $yu1 0.34
via2 $x_cr2 5.24
via2 $x_cr3 5.66
pin_label O1N m1 $outn 5.0
pin_label H1P m1 [dict get $h1 b] 5.0
pin_label O2N m1 [dict get $l2 outn] 5.0
pin_label O2P m1 [dict get $l2 outp] 5.0
pin_label O3N m1 [dict get $l3 outn] 5.0
pin_label O3P m1 [dict get $l3 outp] 5.0

# upper half: flop, SR latch and output
set flip 1
pin_label O1P m1 $outn 5.0
pin_label H1N m1 [dict get $h1 b] 5.0
via1 [dict get $h1 b] 3.66
hw m2 3.66 [dict get $h1 b] $x_cr1
via2 $x_cr1 3.66
set f0 [dtg $x_l2 $yl1 $yu2]
set f1 [inv [expr {$x_l2 + 1.0}] 0.84 1.68]     ;# xim, two columns
set f1b [inv [expr {$x_l2 + 2.0}] 0.84 1.68]
set f2 [inv [expr {$x_l2 + 3.0}] 0.42 0.84]
set f3 [dtg [expr {$x_l2 + 4.0}] $yl2 $yu1]
set f4 [dtg [expr {$x_l2 + 5.0}] $yl2 $yu1 1.68]
set f5 [inv [expr {$x_l2 + 6.0}] 0.84 1.68]     ;# xis, two columns
set f5b [inv [expr {$x_l2 + 7.0}] 0.84 1.68]
set f6 [inv [expr {$x_l2 + 8.0}] 0.42 0.84]
set f7 [dtg [expr {$x_l2 + 9.0}] $yl1 $yu2]
foreach {y pins} [list \
    3.24 [list [dict get $f0 b] [dict get $f1 a] [dict get $f1b a] [dict get $f3 b]] \
    2.82 [list [dict get $f1 y] [dict get $f1b y] [dict get $f2 a] [dict get $f4 a]] \
    2.4 [list [dict get $f2 y] [dict get $f3 a]] \
    3.66 [list [dict get $f4 b] [dict get $f5 a] [dict get $f5b a] [dict get $f7 b]] \
    2.82 [list [dict get $f5 y] [dict get $f5b y] [dict get $f6 a]] \
    2.4 [list [dict get $f6 y] [dict get $f7 a]]] {
    foreach x $pins {via1 $x $y}
    hw m2 $y [lindex $pins 0] [lindex $pins end]
}
pin_label QIN m1 [dict get $f0 a] 5.0 1
set sa [nand2 [expr {$x_l3 + 1.0}]]
set sb [nand2 [expr {$x_l3 + 3.0}]]
set do1 [inv [expr {$x_l3 + 5.0}] 0.42 0.84]
set dod [inv [expr {$x_l3 + 6.0}] 0.42 0.84]
set do2 [inv [expr {$x_l3 + 7.0}] 0.84 1.68]
foreach {y pins} [list \
    3.24 [list $x_cr2 [dict get $sa a]] \
    3.66 [list $x_cr3 [dict get $sb a]] \
    5.24 [list [dict get $sa y] [dict get $sa ye] [dict get $sb b] [dict get $do1 a]] \
    5.66 [list [dict get $sa b] [dict get $sb y] [dict get $sb ye] [dict get $dod a]] \
    3.24 [list [dict get $do1 y] [dict get $do2 a]]] {
    foreach x [lrange $pins 1 end] {via1 $x $y}
    if {[lindex $pins 0] ne $x_cr2 && [lindex $pins 0] ne $x_cr3} {via1 [lindex $pins 0] $y}
    hw m2 $y [lindex $pins 0] [lindex $pins end]
}
via2 $x_cr2 3.24
via2 $x_cr3 3.66
pin_label DOUT m1 [dict get $do2 y] 5.0 1

# CHOPPER DRIVERS
# Two columns of the double inverter take S1 (for QB) or S2 (for Q) and drive five more
# columns; QB's driver lies in the lower half after the third latch, Q's in the upper
# half after the DOUT buffer. Q and QB run to the chopper on met4, 4.8 um apart: they
# switch against each other at every change of the chopper state.
proc drv {x0 yin} {
    set cols {}
    for {set k 0} {$k < 7} {incr k} {lappend cols [inv [expr {$x0 + $k}] 0.84 1.68]}
    set ins [list [dict get [lindex $cols 0] a] [dict get [lindex $cols 1] a]]
    set mids [list [dict get [lindex $cols 0] y] [dict get [lindex $cols 1] y]]
    set outs {}
    foreach c [lrange $cols 2 end] {
        lappend mids [dict get $c a]
        lappend outs [dict get $c y]
    }
    foreach x $ins {via1 $x $yin}
    hw m2 $yin [lindex $ins 0] [lindex $ins end]
    foreach x $mids {via1 $x 5.5}
    hw m2 5.5 [lindex $mids 0] [lindex $mids end]
    foreach x $outs {via1 $x 7.6}
    hw m2 7.6 [lindex $outs 0] [lindex $outs end]
    return [dict create in0 [lindex $ins 0] out [lindex $outs end]]
}
proc to_chopper {x_out x_line} {
    # the driver's output up to met4 at y = 7.6 and across to the chopper's line
    via2 $x_out 7.6
    via3 $x_out 7.6
    vw m3 $x_out 7.2 8.0 0.34   ;# met3 area of the via stack
    hw m4 7.6 $x_line $x_out 0.3
    via3 $x_line 7.6
}
set x_s1c [expr {$x_l3 + 5.5}]   ;# S1 climbs from the flop to the lower half
set flip 1
via1 [dict get $f7 b] 4.5
hw m2 4.5 [dict get $f7 b] $x_s1c
via2 $x_s1c 4.5
set dq [drv [expr {$x_l3 + 8.0}] 4.08]
foreach x [list [dict get $f5 y] [dict get $f5b y]] {via1 $x 4.08}
hw m2 4.08 [dict get $f5 y] [dict get $dq in0]
to_chopper [dict get $dq out] $x_q
set flip 0
set dqb [drv [expr {$x_l3 + 6.0}] 4.5]
via2 $x_s1c 4.5
hw m2 4.5 $x_s1c [dict get $dqb in0]
vw m3 $x_s1c 4.5 [expr {$pitch - 4.5}] 0.34
to_chopper [dict get $dqb out] $x_qb
set flip 0
vw m3 $x_cr1 3.66 [expr {$pitch - 3.66}] 0.34
vw m3 $x_cr2 5.24 [expr {$pitch - 3.24}] 0.34
vw m3 $x_cr3 5.66 [expr {$pitch - 3.66}] 0.34

# T0 to T15 on their drivers' inputs
set k 0
foreach p $drv_pins {
    set flip [expr {$k >= 8}]
    pin_label T$k m1 $p 4.0 1
    incr k
}
set flip 0

# RAILS, TAPS AND WELL
# VSS on both edges, VDD on the axis, each over a row of taps; straps on met3 at both
# ends carry VDD and VSS through the stack of slices.
set xmax [expr {ceil($x_end * 2.0) / 2.0}]
both {
    rect m1 0 0 $xmax $vss_top
    tap p 0.4 [expr {$xmax - 0.4}] 0.21
    rect mcon 0.4 0.125 [expr {$xmax - 0.4}] 0.295
}
rect m1 0 $vdd_bot $xmax [expr {$pitch - $vdd_bot}]
rect nwell 0 $well_bot $xmax [expr {$pitch - $well_bot}]
# The generator's wells of the 2 um chopper pfets reach below well_bot; over the chopper
# the well goes down to 5.7 so that they merge with it instead of leaving 0.96 um gaps.
rect nwell 0 5.7 $chop_end [expr {$pitch - 5.7}]
tap n 0.4 [expr {$xmax - 0.4}] $axis
rect mcon 0.4 [expr {$axis - 0.085}] [expr {$xmax - 0.4}] [expr {$axis + 0.085}]
foreach x [list 0.35 [expr {$xmax - 1.05}]] {
    via12 $x 0.18
    via12 $x [expr {$pitch - 0.18}]
    vw m3 $x 0 $pitch 0.34
}
foreach x [list 1.05 [expr {$xmax - 0.35}]] {
    via12 $x $axis
    vw m3 $x 0 $pitch 0.34
}
pin_label VSS m3 0.35 1.0 1
pin_label VDD m3 1.05 5.0 1

# WRITE
select top cell
set written [list flash_slice]
foreach entry [dict values $cells] {lappend written [lindex $entry 0]}
writeall force {*}$written
gds write flash_slice
quit -noprompt
