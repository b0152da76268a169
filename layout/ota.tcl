# ----------------------------------------------------------------------------
# ota.tcl   Magic script that draws the OTA cell
# ----------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ota.tcl
#
# The pfets stand in a row above two routing channels and the nfets and
# passives in a row below them. Every terminal is taken by one straight
# metal3 stub into its row's channel, where each net has one metal2 track;
# nets used by both rows cross between the channels in two link columns.

set out  build/layout/ota.gds
set grid 0.005

load ota
box values 0 0 0 0

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc g {v} {
    return [expr {round($v / $::grid) * $::grid}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# via stack at (x, y) from layer lo to layer hi (0 li, 1 m1 ... 4 m4)
proc cut {x y lo hi} {
    set size {0 0.17 1 0.26 2 0.28 3 0.32}
    for {set n $lo} {$n < $hi} {incr n} {
        set h [expr {[dict get $size $n] / 2.0}]
        box values [g [expr {$x - $h}]]um [g [expr {$y - $h}]]um \
                   [g [expr {$x + $h}]]um [g [expr {$y + $h}]]um
        switch $n {
            0 {sky130::mcon_draw}
            1 {sky130::via1_draw}
            2 {sky130::via2_draw}
            3 {sky130::via3_draw}
        }
    }
    # a metal3 pad alone must meet the minimum area
    if {$lo < 3 && $hi > 3} {rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]}
}

# one terminal at (x, y) on layer lo, taken by a straight stub to its track
proc wire {chan net x y lo} {
    set yt $::track($chan,$net)
    if {$lo == 4} {
        rect m4 [expr {$x - 0.3}] [expr {min($y, $yt) - 0.3}] [expr {$x + 0.3}] [expr {max($y, $yt) + 0.3}]
        cut $x $yt 2 4
    } else {
        if {$lo < 3} {cut $x $y $lo 3}
        rect m3 [expr {$x - 0.2}] [expr {min($y, $yt) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $yt) + 0.2}]
        cut $x $yt 2 3
    }
    lappend ::span($chan,$net) $x
}

# place a generated cell and move it so that its box is centred on (x, y)
proc put {name gen x y params {turn 0}} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    magic::gencell sky130::$gen $name {*}$params
    select cell $name
    if {$turn} {rotate 90}
    set b [box values]
    set dx [expr {$x - ([magic::i2u [lindex $b 0]] + [magic::i2u [lindex $b 2]]) / 2.0}]
    set dy [expr {$y - ([magic::i2u [lindex $b 1]] + [magic::i2u [lindex $b 3]]) / 2.0}]
    if {$dx != 0} {move e [g $dx]um}
    if {$dy != 0} {move n [g $dy]um}
    select clear
}

# next centre along a row, leaving gap after the cell
proc advance {row half gap} {
    set x [expr {$::cursor($row) + $half}]
    set ::cursor($row) [expr {$x + $half + $gap}]
    return $x
}

# ----------------------------------------------------------------------------
# Transistor
# ----------------------------------------------------------------------------
# Row p hangs above channel A with its gates and ring taps at the bottom;
# row n stands below channel B with them at the top. The four stubs (drain,
# gate, body, source) are spread evenly between the outer diffusion strips,
# so the fingering is chosen to give them at least 0.8 um.

proc mos {name model w l nf row nets {gap 0.3}} {
    lassign $nets d gate s b
    set p   [expr {$l + 0.29}]
    set hx  [expr {$nf * $p / 2.0 + 0.655}]
    if {$row eq "p"} {
        set hy   [expr {($w + 1.14) / 2.0 + 0.17}]
        set y    [expr {$::rowtop(p) + $hy}]
        set yd   [expr {$y + 0.18}]
        set yg   [expr {$yd - $w / 2.0 - 0.32}]
        set yr   [expr {$y - $hy + 0.085}]
        set opts {topc 0 botc 1 viagb 100}
        set chan A
    } else {
        set hy   [expr {($w + 1.09) / 2.0 + 0.17}]
        set y    [expr {$::rowtop(n) - $hy}]
        set yd   [expr {$y - 0.155}]
        set yg   [expr {$yd + $w / 2.0 + 0.275}]
        set yr   [expr {$y + $hy - 0.085}]
        set opts {topc 1 botc 0 viagt 100}
        set chan B
    }
    set x [advance $row $hx $gap]
    put $name $model $x $y [list w $w l $l nf $nf guard 1 {*}$opts]

    # gate strap over the finger contacts
    set x0 [expr {$x - $nf * $p / 2.0}]
    set xn [expr {$x + $nf * $p / 2.0}]
    rect m1 $x0 [expr {$yg - 0.115}] $xn [expr {$yg + 0.115}]

    # drain and source straps
    if {$w >= 1.1} {
        set ydr [expr {$yd + $w / 4.0}]
        set ysr [expr {$yd - $w / 4.0}]
        rect m2 [expr {$x0 - 0.2}] [expr {$ydr - 0.2}] [expr {$xn + 0.2}] [expr {$ydr + 0.2}]
        rect m2 [expr {$x0 - 0.2}] [expr {$ysr - 0.2}] [expr {$xn + 0.2}] [expr {$ysr + 0.2}]
    } else {
        set ydr $yd
        set ysr $yd
        rect m2 [expr {$x0 - 0.2}] [expr {$yd - 0.2}] [expr {$x0 + 0.2}] [expr {$yd + 0.2}]
        rect m2 [expr {$xn - 0.2}] [expr {$yd - 0.2}] [expr {$xn + 0.2}] [expr {$yd + 0.2}]
    }
    for {set k 0} {$k <= $nf} {incr k} {
        cut [expr {$x0 + $k * $p}] [expr {$k % 2 ? $ysr : $ydr}] 1 2
    }

    set step [expr {($xn - $x0) / 3.0}]
    wire $chan $d    $x0                          $ydr 2
    wire $chan $gate [expr {$x0 + $step}]         $yg  1
    wire $chan $b    [expr {$x0 + 2 * $step}]     $yr  1
    wire $chan $s    $xn                          $ysr 2
}

# ----------------------------------------------------------------------------
# Passives
# ----------------------------------------------------------------------------
# Each is aligned on its row line like the transistors.

# MIM capacitor of side a: bottom plate (metal3) and top plate (metal4)
proc mim {name row a top bottom {gap 0.6}} {
    set x [advance $row [expr {$a / 2.0 + 0.93}] $gap]
    if {$row eq "p"} {
        set y [expr {$::rowtop(p) + $a / 2.0 + 0.2}]
        set edge -1
        set chan A
    } else {
        set y [expr {$::rowtop(n) - $a / 2.0 - 0.2}]
        set edge 1
        set chan B
    }
    put $name sky130_fd_pr__cap_mim_m3_1 $x $y [list w $a l $a wmax 33 lmax 33]
    set cx [expr {$x - 0.73}]
    wire $chan $top    [expr {$cx - $a / 4.0}] [expr {$y + $edge * ($a / 2.0 - 0.6)}] 4
    wire $chan $bottom [expr {$cx + $a / 4.0}] [expr {$y + $edge * $a / 2.0}]         3
}

# poly resistor 1 um wide, laid on its side, ends at its left and right
proc rpoly {name l left right {gap 0.6}} {
    set half [expr {$l / 2.0 + 2.73}]
    set x [advance n $half $gap]
    set y [expr {$::rowtop(n) - 1.15}]
    put $name sky130_fd_pr__res_high_po_0p69 $x $y [list w 1 l $l wmax 1 guard 1 viagt 100 viagb 100] 1
    set e [expr {$l / 2.0 + 1.0}]
    wire B $left  [expr {$x - $e}] $y 1
    wire B $right [expr {$x + $e}] $y 1
    wire B VSS    [expr {$x - $half + 0.085}] $y 1
}

# 0.35 um poly resistor folded into a snake of n legs, ends at the bottom
proc snake {name row legs leg left right {gap 0.6}} {
    set half [expr {$legs * 0.83 / 2.0 + 0.41}]
    set x [advance $row $half $gap]
    set hy [expr {$leg / 2.0 + 0.65}]
    if {$row eq "p"} {
        set y [expr {$::rowtop(p) + $hy}]
        set opts {viagb 100}
        set ring [expr {$y - $hy + 0.085}]
        set chan A
    } else {
        set y [expr {$::rowtop(n) - $hy}]
        set opts {viagt 100}
        set ring [expr {$y + $hy - 0.085}]
        set chan B
    }
    put $name sky130_fd_pr__res_high_po_0p35 $x $y [list l $leg nx $legs snake 1 guard 1 {*}$opts]
    set e [expr {($legs - 1) * 0.83 / 2.0}]
    set ye [expr {$y - $hy + 1.73}]
    wire $chan $left  [expr {$x - $e}] $ye 0
    wire $chan $right [expr {$x + $e}] $ye 0
    wire $chan VSS    $x $ring 1
}

# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------

set pitch 0.9
set chanA {VDD IBIAS vbc vbnc vbn vbp vbpc vbt cmd2 cmd tail VGP VGN f1 f2 t1 t2 x1 x2 VOP VON vcms VSS}
set chanB {vbc vbnc vbn vbp vbpc vbt cmd cmd2 f1 f2 x1 x2 VOP VON m1 m2 vcms VCM ctail VSS}
set linkL {vbc vbnc vbn vbp vbpc vbt cmd cmd2 f1 f2}
set linkR {x1 x2 VOP VON vcms VSS}

set y -1.6
foreach net $chanA {set track(A,$net) $y; set y [expr {$y - $pitch}]}
set y [expr {$y - 0.6}]
foreach net $chanB {set track(B,$net) $y; set y [expr {$y - $pitch}]}

set rowtop(p) 0.0
set rowtop(n) [expr {$y + $pitch - 1.4}]
set cursor(p) 0.0
set cursor(n) 0.0

# link column: one metal3 riser per net between its two tracks
proc links {nets} {
    set x0 [expr {max($::cursor(p), $::cursor(n)) + 1.0}]
    foreach net $nets {
        set x [expr {$x0 + [lsearch $nets $net] * $::pitch}]
        rect m3 [expr {$x - 0.2}] [expr {$::track(B,$net) - 0.2}] [expr {$x + 0.2}] [expr {$::track(A,$net) + 0.2}]
        cut $x $::track(A,$net) 2 3
        cut $x $::track(B,$net) 2 3
        lappend ::span(A,$net) $x
        lappend ::span(B,$net) $x
    }
    set ::cursor(p) [expr {$x0 + [llength $nets] * $::pitch + 1.0}]
    set ::cursor(n) $::cursor(p)
}

# ----------------------------------------------------------------------------
# Bias and tail, pfets
# ----------------------------------------------------------------------------

set pf sky130_fd_pr__pfet_01v8
set pl sky130_fd_pr__pfet_01v8_lvt
set nf sky130_fd_pr__nfet_01v8

mos mpb5  $pf 8    10  1 p {vbc   IBIAS VDD VDD}
mos mpb4  $pf 8    10  1 p {vbnc  IBIAS VDD VDD}
mos mpb2  $pf 8    10  1 p {vbn   IBIAS VDD VDD}
mos mpb0  $pf 8    10  1 p {IBIAS IBIAS VDD VDD}
mos mpb1  $pf 2.8  2   1 p {vbp   vbp   VDD VDD}
mos mpb3  $pl 1    4   1 p {vbpc  vbpc  VDD VDD}
mos mpb6  $pf 14   4   2 p {vbt   vbt   VDD VDD}
mos mpd2  $pf 5    1   2 p {cmd2  cmd2  VDD VDD}
mos mpd   $pf 5    1   2 p {cmd   cmd   VDD VDD}
mos mt_a  $pf 14   4   4 p {tail  vbt   VDD VDD}
mos mpa   $pf 10   1   4 p {tail  cmd   VDD VDD}
mos mt_b  $pf 14   4   4 p {tail  vbt   VDD VDD}

# ----------------------------------------------------------------------------
# Bias and common-mode sense, nfets
# ----------------------------------------------------------------------------

mos mnb4  $nf 4    2   1 n {vbc   vbc   VSS   VSS}
mos mnb3  $nf 1    16  1 n {vbnc  vbnc  VSS   VSS}
mos mnb0  $nf 2.67 12  1 n {vbn   vbn   VSS   VSS}
mos mnb1  $nf 2.67 12  1 n {vbp   vbn   VSS   VSS}
mos mnb2  $nf 2.67 12  1 n {vbpc  vbn   VSS   VSS}
mos mnb5  $nf 2.67 12  1 n {vbt   vbn   VSS   VSS}
mos mct   $nf 4    2   3 n {ctail vbc   VSS   VSS}
mos mca_a $nf 4    1   2 n {cmd   vcms  ctail VSS}
mos mcb_a $nf 4    1   2 n {cmd2  VCM   ctail VSS}
mos mcb_b $nf 4    1   2 n {cmd2  VCM   ctail VSS}
mos mca_b $nf 4    1   2 n {cmd   vcms  ctail VSS}

links $linkL

# ----------------------------------------------------------------------------
# Input pair, common centroid between dummies in its own well
# ----------------------------------------------------------------------------

set cursor(p) [expr {$cursor(p) + 1.7}]
mos dum_a $pl 24   2.4 1 p {tail  tail  tail  tail}
mos mi1_a $pl 24   2.4 6 p {f1    VGP   tail  tail}
mos mi2_a $pl 24   2.4 6 p {f2    VGN   tail  tail}
mos mi2_b $pl 24   2.4 6 p {f2    VGN   tail  tail}
mos mi1_b $pl 24   2.4 6 p {f1    VGP   tail  tail}
mos dum_b $pl 24   2.4 1 p {tail  tail  tail  tail} 2.0

# ----------------------------------------------------------------------------
# Folding sources, cascodes and output loads
# ----------------------------------------------------------------------------

mos mp1_a $pf 12   10  1 p {t1    IBIAS VDD   VDD}
mos mp2_a $pf 12   10  1 p {t2    IBIAS VDD   VDD}
mos mp2_b $pf 12   10  1 p {t2    IBIAS VDD   VDD}
mos mp1_b $pf 12   10  1 p {t1    IBIAS VDD   VDD}
mos mpc1  $pl 2.5  0.5 4 p {x1    vbpc  t1    VDD}
mos mpc2  $pl 2.5  0.5 4 p {x2    vbpc  t2    VDD}
mos ml1   $pf 2.8  2   15 p {VOP   vbp   VDD   VDD}
mos ml2   $pf 2.8  2   15 p {VON   vbp   VDD   VDD} 1.5

# ----------------------------------------------------------------------------
# Folding sinks, cascodes and output drivers
# ----------------------------------------------------------------------------

mos mn1_a $nf 2.67 12  4 n {f1    vbn   VSS   VSS}
mos mn2_a $nf 2.67 12  4 n {f2    vbn   VSS   VSS}
mos mn2_b $nf 2.67 12  4 n {f2    vbn   VSS   VSS}
mos mn1_b $nf 2.67 12  4 n {f1    vbn   VSS   VSS}
mos mc1   $nf 2.5  0.5 4 n {x1    vbnc  f1    VSS}
mos mc2   $nf 2.5  0.5 4 n {x2    vbnc  f2    VSS}
mos mo1   $nf 4    0.5 3 n {VOP   x1    VSS   VSS}
mos mo2   $nf 4    0.5 3 n {VON   x2    VSS   VSS} 0.6

# ----------------------------------------------------------------------------
# Compensation below, common-mode sense above, mirrored about the right
# link column
# ----------------------------------------------------------------------------

snake rs1 p 20 25.06   VOP vcms
mim   cs1 p 10         VOP vcms
rpoly rz1 18           x1  m1
mim   cc1 n 32.3       m1  VOP
links $linkR
mim   cc2 n 32.3       m2  VON
rpoly rz2 18           m2  x2
mim   cs2 p 10         VON vcms
snake rs2 p 20 25.06   vcms VON

# ----------------------------------------------------------------------------
# Tracks and labels
# ----------------------------------------------------------------------------

foreach chan {A B} {
    foreach net [set chan$chan] {
        if {![info exists span($chan,$net)]} {error "net $net has no terminal in channel $chan"}
        set xs [lsort -real $span($chan,$net)]
        set y $track($chan,$net)
        rect m2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.2}]
    }
}

foreach {net chan} {VDD A IBIAS A VGP A VGN A VOP A VON A VCM B VSS B vcms B cmd B} {
    set x [expr {[lindex [lsort -real $span($chan,$net)] 0] - 0.3}]
    set y $track($chan,$net)
    box values [g $x]um [g [expr {$y - 0.2}]]um [g [expr {$x + 0.4}]]um [g [expr {$y + 0.2}]]um
    label $net c m2
}

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

file mkdir [file dirname $out]
gds write $out
quit -noprompt
