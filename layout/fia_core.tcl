# FIA core layout

# capacitor sizes (um), as in the schematic
# Each is drawn square unless said otherwise.
set CIN   25.8                 ;# XCPA, XCNA, XCPB, XCNB (w = l = 25.8 um)
set CIN_W 12.0                 ;# each input capacitor is drawn as two parallel halves CIN_W wide, of the same area
set CB    8.98                 ;# XCB1, XCB2: the base halves
set CS    {6.16 8.35 12.04 19.32}  ;# XCSkA, XCSkB for k = 1 .. 4

# switch sizes (um): {pmos rail switch MSkT, nmos rail switch MSkB} for k = 1 .. 4
set SW    {{1 0.5} {2 1} {4 2} {8 4}}

set OUT   build/gds/fia_core.gds         ;# relative to the project root, where make runs Magic

# helpers
proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }      ;# the 5 nm grid
proc snap2 {v} { return [expr {round($v * 100.0) / 100.0}] }     ;# 10 nm, so that halves stay on grid
proc u {v} { return "[format %.3f [snap $v]]um" }
proc R {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}
proc L {text layer x y} {
    box values [u [expr {$x - 0.05}]] [u [expr {$y - 0.05}]] [u [expr {$x + 0.05}]] [u [expr {$y + 0.05}]]
    label $text c $layer
}
# metal of level n: 1 .. 5 are Metal1 .. Metal5, 6 is TopMetal1
proc metal {n} { return [lindex {x m1 m2 m3 m4 m5 m6} $n] }

# a via from level n to n+1 centred at (x, y), with pads on both metals
proc via {n x y} {
    if {$n == 5} {
        R m5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        R m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
        R via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    } else {
        R [metal $n] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        R [metal [expr {$n + 1}]] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        R via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}
# vias from level a up to level b as a staircase from (x, y), dx per step; returns the place of the top via
proc stair {a b x y dx {dy 0}} {
    for {set n $a} {$n < $b} {incr n} {
        set x2 [expr {$x + $dx}]
        set y2 [expr {$y + $dy}]
        via $n $x $y
        set last [list $x $y]
        if {$n + 1 < $b} {
            set m [metal [expr {$n + 1}]]
            R $m [expr {min($x,$x2) - 0.15}] [expr {min($y,$y2) - 0.15}] [expr {max($x,$x2) + 0.15}] [expr {max($y,$y2) + 0.15}]
            if {$n + 1 == 5} {
                # the landing pad of TopVia1
                R m5 [expr {$x2 - 0.31}] [expr {$y2 - 0.31}] [expr {$x2 + 0.31}] [expr {$y2 + 0.31}]
            }
        }
        set x $x2
        set y $y2
    }
    return $last
}
# a poly contact at (x, y) on a poly pad, with its Metal1
proc pcon {x y} {
    R poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    R m1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    R pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}
# a MIM capacitor of w x l centred at (x, y): Metal5 bottom plate 0.6 um larger, TopMetal1 top plate
proc mim {x y w l} {
    set hw [expr {$w / 2.0}]
    set hl [expr {$l / 2.0}]
    R m5 [expr {$x - $hw - 0.6}] [expr {$y - $hl - 0.6}] [expr {$x + $hw + 0.6}] [expr {$y + $hl + 0.6}]
    R mimcap [expr {$x - $hw}] [expr {$y - $hl}] [expr {$x + $hw}] [expr {$y + $hl}]
    R mimcc [expr {$x - $hw + 0.2}] [expr {$y - $hl + 0.2}] [expr {$x + $hw - 0.2}] [expr {$y + $hl - 0.2}]
    R m6 [expr {$x - $hw + 0.2}] [expr {$y - $hl + 0.2}] [expr {$x + $hw - 0.2}] [expr {$y + $hl - 0.2}]
}

drc off
cellname create fia_core
load fia_core
tech unlock *

# ================================================================ the inverters
# One pmos row (MPA, MPB) over one nmos row (MNA, MNB), 20 fingers each at a pitch of 0.68 um,
# 8 um wide in the pmos row and 4 um in the nmos row: two shorted dummies at each end, then 8
# units of two fingers around a shared drain, in the order A B B A A B B A, so that A and B have
# one centroid. The sources (srct, srcb) run on Metal2 over the rows, the drains on Metal1 straps
# through both rows to outp and outn on Metal2 between them. The A gates join on the outer poly
# bar row, the B gates on the inner one.
set P     0.68                 ;# finger pitch: gate 0.3, contact column 0.38
set NU    8                    ;# units per row
set NF    [expr {2 * $NU + 4}]
set X0    [expr {-($NF / 2) * $P}]
set WP    8.0                  ;# pmos finger width
set WN    4.0                  ;# nmos finger width
set GAP   2.0                  ;# between the rows, for outp and outn
set YP    0.0                  ;# bottom of the pmos active
set YN    [expr {$YP - $GAP - $WN}]
proc col {i} { global X0 P; return [expr {$X0 + $i * $P}] }
proc gleft {f} { return [expr {[col $f] + 0.19}] }
proc unitkind {u} { return [expr {($u % 4 == 0 || $u % 4 == 3) ? "A" : "B"}] }

set xa0 [expr {[col 0] - 0.15}]
set xa1 [expr {[col $NF] + 0.15}]
# mirror of the rows above the pmos active onto those below the nmos active
proc my {y} { global YP WP YN; return [expr {$YP + $WP + $YN - $y}] }

# centre lines: gate bars and tap row above the pmos, Metal2 buses
set barB  [expr {$YP + $WP + 0.33}]
set barA  [expr {$YP + $WP + 0.93}]
set tap   [expr {$YP + $WP + 1.65}]
set ysrct [expr {$YP + $WP / 2.0}]
set youtp [expr {$YP - $GAP / 4.0}]
set youtn [expr {$YP - 3.0 * $GAP / 4.0}]
set ysrcb [expr {$YN + $WN / 2.0}]

# active
R pdiff $xa0 $YP $xa1 [expr {$YP + $WP}]
R ndiff $xa0 $YN $xa1 [expr {$YN + $WN}]
R nwell [expr {$xa0 - 0.31}] [expr {$YP - 0.31}] [expr {$xa1 + 0.31}] [expr {$tap + 0.56}]

# gate fingers: A reach the outer bar row, B and dummies the inner one
for {set f 0} {$f < $NF} {incr f} {
    set x [gleft $f]
    if {$f < 2 || $f >= $NF - 2} { set k D } else { set k [unitkind [expr {($f - 2) / 2}]] }
    set top [expr {($k eq "A" ? $barA : $barB) + 0.15}]
    R poly $x [expr {$YP - 0.18}] [expr {$x + 0.3}] $top
    R poly $x [my $top] [expr {$x + 0.3}] [expr {$YN + $WN + 0.18}]
}

# gate bars and contacts
proc bar {f1 f2 y} { R poly [gleft $f1] [expr {$y - 0.15}] [expr {[gleft $f2] + 0.3}] [expr {$y + 0.15}] }
foreach y [list $barB [my $barB]] {
    bar 0 1 $y
    bar [expr {$NF - 2}] [expr {$NF - 1}] $y
}
set u 0
while {$u < $NU} {
    set k [unitkind $u]
    set v $u
    while {$v + 1 < $NU && [unitkind [expr {$v + 1}]] eq $k} { incr v }
    set f1 [expr {2 + 2 * $u}]
    set f2 [expr {3 + 2 * $v}]
    set y [expr {$k eq "A" ? $barA : $barB}]
    bar $f1 $f2 $y
    bar $f1 $f2 [my $y]
    set u [expr {$v + 1}]
}

# gate buses on Metal1 over the bars
proc bus {x1 x2 y} { R m1 [expr {$x1 - 0.13}] [expr {$y - 0.13}] [expr {$x2 + 0.13}] [expr {$y + 0.13}] }
foreach y [list $barB [my $barB]] { bus [col 5] [col [expr {$NF - 5}]] $y }
foreach y [list $barA [my $barA]] { bus [col 3] [col [expr {$NF - 3}]] $y }
for {set u 0} {$u < $NU} {incr u} {
    set x [col [expr {3 + 2 * $u}]]
    set y [expr {[unitkind $u] eq "A" ? $barA : $barB}]
    pcon $x $y
    pcon $x [my $y]
}
foreach x [list [col 1] [col [expr {$NF - 1}]]] {
    pcon $x $barB
    pcon $x [my $barB]
}

# source and drain straps, contacts and vias
for {set i 0} {$i <= $NF} {incr i} {
    set x [col $i]
    set drain [expr {$i % 2 == 1 && $i >= 3 && $i <= $NF - 3}]
    if {$drain} {
        R m1 [expr {$x - 0.13}] [expr {$YN + 0.02}] [expr {$x + 0.13}] [expr {$YP + $WP - 0.02}]
    } else {
        set tie [expr {$i == 1 || $i == $NF - 1}]
        set t [expr {$tie ? $barB + 0.13 : $YP + $WP - 0.02}]
        set b [expr {$tie ? [my [expr {$barB + 0.13}]] : $YN + 0.02}]
        R m1 [expr {$x - 0.13}] [expr {$YP + 0.02}] [expr {$x + 0.13}] $t
        R m1 [expr {$x - 0.13}] $b [expr {$x + 0.13}] [expr {$YN + $WN - 0.02}]
    }
    R pdc [expr {$x - 0.08}] [expr {$YP + 0.07}] [expr {$x + 0.08}] [expr {$YP + $WP - 0.07}]
    R ndc [expr {$x - 0.08}] [expr {$YN + 0.07}] [expr {$x + 0.08}] [expr {$YN + $WN - 0.07}]
    if {$drain} {
        via 1 $x [expr {[unitkind [expr {($i - 3) / 2}]] eq "A" ? $youtp : $youtn}]
    } else {
        via 1 $x $ysrct
        via 1 $x $ysrcb
    }
}

# Metal2 buses: srct over the pmos, outp and outn between the rows, srcb over the nmos
R m2 [expr {[col 0] - 0.15}] [expr {$ysrct - 0.25}] [expr {[col $NF] + 0.15}] [expr {$ysrct + 0.25}]
R m2 [expr {[col 3] - 0.15}] [expr {$youtp - 0.2}] [expr {[col [expr {$NF - 3}]] + 0.15}] [expr {$youtp + 0.2}]
R m2 [expr {[col 5] - 0.15}] [expr {$youtn - 0.2}] [expr {[col [expr {$NF - 5}]] + 0.15}] [expr {$youtn + 0.2}]
R m2 [expr {[col 0] - 0.15}] [expr {$ysrcb - 0.25}] [expr {[col $NF] + 0.15}] [expr {$ysrcb + 0.25}]
L srct m2 0 $ysrct
L outp m2 0 $youtp
L outn m2 0 $youtn
L srcb m2 0 $ysrcb

# well taps: an ntap row above the pmos gate buses (vdd), a ptap row below the nmos ones (vss)
R ntap $xa0 [expr {$tap - 0.25}] $xa1 [expr {$tap + 0.25}]
R m1 $xa0 [expr {$tap - 0.2}] $xa1 [expr {$tap + 0.2}]
R ntapc [expr {$xa0 + 0.1}] [expr {$tap - 0.08}] [expr {$xa1 - 0.1}] [expr {$tap + 0.08}]
R ptap $xa0 [my [expr {$tap + 0.25}]] $xa1 [my [expr {$tap - 0.25}]]
R m1 $xa0 [my [expr {$tap + 0.2}]] $xa1 [my [expr {$tap - 0.2}]]
R ptapc [expr {$xa0 + 0.1}] [my [expr {$tap + 0.08}]] [expr {$xa1 - 0.1}] [my [expr {$tap - 0.08}]]
L vdd m1 0 $tap
L vss m1 0 [my $tap]
L gpa m1 0 $barA
L gpb m1 0 $barB
L gna m1 0 [my $barA]
L gnb m1 0 [my $barB]

# ================================================================ the input capacitors
# Each 1 pF capacitor is two parallel halves. The pmos gates' four halves lie in a row above the
# inverters, A at the ends and B in the middle (CPA CPB CPB CPA), and the nmos gates' in the same
# order in a row below (CNA CNB CNB CNA): CPA and CPB share a centroid, as do CNA and CNB, and the
# two rows mirror each other. Bottom plates: xp at the ends of both rows, joined by a Metal5 loop
# down the sides and along the bottom; xn in the middle, one Metal5 plate in each row, joined by
# two Metal5 strips across the inverters. Top plates are the gates: each drops beside its row
# through a via staircase to Metal2 and on to its gate bus. The inverter rows are narrower than
# the capacitor rows, so the A buses run on past the row ends to the A drops under CPA and CNA.
set CL  [snap2 [expr {$CIN * $CIN / 2.0 / $CIN_W}]]   ;# length of a half
set PW  [expr {$CIN_W + 1.2}]                          ;# Metal5 plate of a half
set PH  [expr {$CL + 1.2}]
set YC  [expr {$tap + 2.85}]                           ;# bottom of the upper row's plates
set yc  [expr {$YC + $PH / 2.0}]
set xB  [expr {$PW / 2.0 + 0.3}]
set xA  [expr {1.5 * $PW + 0.9}]
foreach y [list $yc [my $yc]] {
    foreach x [list -$xA -$xB $xB $xA] { mim $x $y $CIN_W $CL }
    R m5 -0.3 [expr {$y - $PH / 2.0}] 0.3 [expr {$y + $PH / 2.0}]
}
set tmb [expr {$YC + 0.8}]                             ;# bottom of the upper top plates

# gate drops, one into each half: gpa and gna at the ends, gpb and gnb in the middle
proc drop {xbus ybus ystair dx tab} {
    via 1 $xbus $ybus
    R m2 [expr {$xbus - 0.15}] $ybus [expr {$xbus + 0.15}] $ystair
    lassign [stair 2 6 $xbus $ystair $dx] xt yt
    R m6 [expr {$xt - 0.82}] $ystair [expr {$xt + 0.82}] $tab
}
set ystair [expr {$YC - 1.5}]
set tab    [expr {$tmb + 0.5}]
set xg     [expr {-$xA - 0.3}]                         ;# the A drops' staircases end under CPA and CNA
foreach {x y dx} [list $xg $barA 0.5 [expr {-$xg}] $barA -0.5 -2.5 $barB -0.5 2.5 $barB 0.5] {
    drop $x $y $ystair $dx $tab
    drop $x [my $y] [my $ystair] $dx [my $tab]
}

# extend the A buses past the row ends to their drops
foreach y [list $barA [my $barA]] { bus [expr {$xg - 0.02}] [expr {0.02 - $xg}] $y }

# bottom plates: xn across the middle, xp around the sides and the bottom
set xe [expr {$xA + $PW / 2.0}]                         ;# outer edge of the rows
foreach s {-1 1} {
    R m5 [expr {$s * 7.0}] [my $YC] [expr {$s * 7.8}] $YC
    R m5 [expr {$s * $xe}] [expr {[my $YC] - $PH - 2.0}] [expr {$s * ($xe - 1.0)}] $YC
}
R m5 -$xe [expr {[my $YC] - $PH - 2.0}] $xe [expr {[my $YC] - $PH - 1.0}]
L xp m5 [expr {-$xe + 0.5}] 0
L xn m5 7.4 0

# ================================================================ the CRES array
# Two columns of halves, point-symmetric about the array's centre: the left one holds, from the
# top, S4A S3A S2A S1A B1, the right one B2 S1B S2B S3B S4B, so that the two halves of each
# segment, and so every setting, have their centroid at the centre. Between the columns, a
# strip of vertical Metal4 tracks, one for each plate net: a left half reaches its tracks with
# TopMetal1 and Metal5 tabs, a right half through a via stack at the column's edge and Metal3.
# Below the columns, Metal3 rows take each segment's two nets to its switch cell, and ctop and
# cbot run straight down to their Metal2 lines along the switch row.
set G     13.0                                   ;# the strip between the columns
set sizes [list [lindex $CS 3] [lindex $CS 2] [lindex $CS 1] [lindex $CS 0] $CB]
set pmax  [expr {[snap2 [lindex $sizes 0]] + 1.2}]
set xL    [snap [expr {$xe + 2.0 + $pmax}]]       ;# right edge of the left column
set xR    [expr {$xL + $G}]
set yT    [expr {$YC + $PH}]                      ;# top of the columns
set xE    [expr {$xR - 1.2}]                      ;# right column's via stacks
# {name top-plate-net bottom-plate-net} from the top of each column
set left  {{S4A s4t s4b} {S3A s3t s3b} {S2A s2t s2b} {S1A s1t s1b} {B1 ctop cbot}}
set right {{B2 cbot ctop} {S1B s1b s1t} {S2B s2b s2t} {S3B s3b s3t} {S4B s4b s4t}}
set tracks {ctop cbot s4t s4b s3t s3b s2t s2b s1t s1b}
set i 0
foreach n $tracks { set tx($n) [expr {$xL + 1.2 + 0.8 * $i}]; set ttop($n) -1e9; incr i }
proc reach {n y} { global ttop; if {$y > $ttop($n)} { set ttop($n) $y } }

set y $yT
foreach c $left {
    lassign $c name top bot
    set w [snap2 [lindex $sizes [lsearch $left $c]]]
    set p [expr {$w + 1.2}]
    mim [expr {$xL - $p / 2.0}] [expr {$y - $p / 2.0}] $w $w
    # top plate: TopMetal1 tab to its track, then TopVia1 and Via4 down to Metal4
    set ytm [expr {$y - 1.62}]
    set t $tx($top)
    R m6 [expr {$xL - 1.3}] [expr {$ytm - 0.82}] [expr {$t + 0.82}] [expr {$ytm + 0.82}]
    stair 4 6 $t [expr {$ytm - 0.6}] 0 0.6
    reach $top [expr {$ytm - 0.6}]
    # bottom plate: Metal5 tab to its track, Via4 down
    set ym5 [expr {$y - $p + 0.6}]
    set t $tx($bot)
    R m5 [expr {$xL - 0.5}] [expr {$ym5 - 0.25}] [expr {$t + 0.15}] [expr {$ym5 + 0.25}]
    via 4 $t $ym5
    reach $bot $ym5
    set y [expr {$y - $p - 0.6}]
}
set yB $y
set y $yT
foreach c $right {
    lassign $c name top bot
    set w [snap2 [lindex $sizes [expr {4 - [lsearch $right $c]}]]]
    set p [expr {$w + 1.2}]
    mim [expr {$xR + $p / 2.0}] [expr {$y - $p / 2.0}] $w $w
    set ytm [expr {$y - 1.62}]
    R m6 [expr {$xE - 0.82}] [expr {$ytm - 0.82}] [expr {$xR + 1.3}] [expr {$ytm + 0.82}]
    stair 3 6 $xE [expr {$ytm - 1.2}] 0 0.6
    set t $tx($top)
    R m3 [expr {$t - 0.15}] [expr {$ytm - 1.35}] $xE [expr {$ytm - 1.05}]
    via 3 $t [expr {$ytm - 1.2}]
    reach $top [expr {$ytm - 1.2}]
    set ym5 [expr {$y - $p + 0.6}]
    R m5 [expr {$xE - 0.31}] [expr {$ym5 - 0.25}] [expr {$xR + 0.5}] [expr {$ym5 + 0.25}]
    stair 3 5 $xE [expr {$ym5 + 0.6}] 0 -0.6
    set t $tx($bot)
    R m3 [expr {$t - 0.15}] [expr {$ym5 + 0.45}] $xE [expr {$ym5 + 0.75}]
    via 3 $t [expr {$ym5 + 0.6}]
    reach $bot [expr {$ym5 + 0.6}]
    set y [expr {$y - $p - 0.6}]
}

# the switch cells
# Each segment's cell: pmos (MSkT, MTkT, MIkP) over nmos (MTkB, MSkB, MIkN), gates facing each
# other across the middle; ctop and cbot on Metal2 lines along the whole row, the segment's own
# nets on short Metal2 segments, vdd and vss on the tap rows at the top and bottom.
set Y0 [expr {$yB - 1.2 - 0.8 * 8 - 9.2}]         ;# bottom of the switch row
proc ry {dy} { global Y0; return [expr {$Y0 + $dy}] }
# a transistor of nf fingers (pitch 0.51, l = 0.13) whose first finger is centred at x;
# active from yb, w each; gates joined by a bar at gy with a contact over the first finger.
# ends is a list of {y-to-reach via-y} for each column ("" = none), where straps go.
proc dev {type x yb w nf gy ends} {
    set diff [expr {$type eq "p" ? "pdiff" : "ndiff"}]
    set cont [expr {$type eq "p" ? "pdc" : "ndc"}]
    set yt [expr {$yb + $w}]
    R $diff [expr {$x - 0.405}] $yb [expr {$x - 0.255 + $nf * 0.51 + 0.15}] $yt
    for {set f 0} {$f < $nf} {incr f} {
        set xf [expr {$x + $f * 0.51}]
        R poly [expr {$xf - 0.065}] [expr {min($yb - 0.18, $gy)}] [expr {$xf + 0.065}] [expr {max($yt + 0.18, $gy)}]
    }
    R poly [expr {$x - 0.15}] [expr {$gy - 0.15}] [expr {$x + ($nf - 1) * 0.51 + 0.15}] [expr {$gy + 0.15}]
    pcon $x $gy
    for {set c 0} {$c <= $nf} {incr c} {
        set xc [expr {$x - 0.255 + $c * 0.51}]
        lassign [lindex $ends $c] reachy viay
        R m1 [expr {$xc - 0.13}] [expr {min($yb + 0.02, $reachy)}] [expr {$xc + 0.13}] [expr {max($yt - 0.02, $reachy)}]
        R $cont [expr {$xc - 0.08}] [expr {$yb + 0.07}] [expr {$xc + 0.08}] [expr {$yt - 0.07}]
        if {$viay ne ""} { via 1 $xc $viay }
    }
}
proc fingers {w wmax} { return [expr {int(ceil($w / $wmax - 1e-9))}] }
# rows (from Y0): ptap 0-0.5, cbot 0.9, nmos segment line 1.5, nmos active to 3.0, gates 3.33 and
# 4.43, pmos active from 4.76, pmos segment line 7.1, ctop 7.7, ntap 8.1-8.6
proc swcell {k cxA rowt rowb} {
    global SW tx
    lassign [lindex $SW [expr {$k - 1}]] wT wB
    set nT [fingers $wT 2.0]
    set nB [fingers $wB 1.0]
    set cxB [expr {$cxA + $nT * 0.51 + 0.9}]
    set cxC [expr {$cxB + $nB * 0.51 + 0.9}]
    set pb [ry 4.76]
    set nt [ry 3.0]
    # MSkT: even columns ctop, odd s_kt
    set ends {}
    for {set c 0} {$c <= $nT} {incr c} { lappend ends [expr {$c % 2 ? [list [ry 7.25] [ry 7.1]] : [list [ry 7.85] [ry 7.7]]}] }
    dev p $cxA $pb [expr {$wT / double($nT)}] $nT [ry 4.43] $ends
    dev p $cxB $pb 0.5 1 [ry 4.43] [list [list [ry 7.25] [ry 7.1]] [list [ry 8.55] ""]]
    dev p $cxC $pb 1.0 1 [ry 4.43] [list [list [ry 8.55] ""] [list [ry 7.25] [ry 7.1]]]
    set w [expr {$wB / double($nB)}]
    set ends {}
    for {set c 0} {$c <= $nB} {incr c} { lappend ends [expr {$c % 2 ? [list [ry 1.35] [ry 1.5]] : [list [ry 0.75] [ry 0.9]]}] }
    dev n $cxB [expr {$nt - $w}] $w $nB [ry 3.33] $ends
    dev n $cxA [expr {$nt - 0.5}] 0.5 1 [ry 3.33] [list [list [ry 1.35] [ry 1.5]] [list [ry 0.05] ""]]
    dev n $cxC [expr {$nt - 0.5}] 0.5 1 [ry 3.33] [list [list [ry 0.05] ""] [list [ry 1.35] [ry 1.5]]]
    # gates: g_kb joins MSkT and MTkB (column A), g_k the rest
    foreach x [list $cxA $cxB $cxC] { R m1 [expr {$x - 0.13}] [ry 3.33] [expr {$x + 0.13}] [ry 4.43] }
    R m1 [expr {$cxB - 0.13}] [ry 3.75] [expr {$cxC + 0.13}] [ry 4.01]
    L g$k m1 [expr {($cxB + $cxC) / 2.0}] [ry 3.88]
    # g_kb: the inverter's drains, up and down on Metal2, and across the middle to column A
    set xd [expr {$cxC + 0.255}]
    R m2 [expr {$xd - 0.15}] [ry 1.5] [expr {$xd + 0.15}] [ry 7.1]
    R m2 [expr {$cxA - 0.15}] [ry 3.73] [expr {$xd + 0.15}] [ry 4.03]
    via 1 $cxA [ry 3.88]
    # s_kt and s_kb segments, and their drops from the Metal3 rows
    R m2 [expr {$cxA + 0.105}] [ry 6.95] [expr {$cxB - 0.105}] [ry 7.25]
    set lastodd [expr {$cxB - 0.255 + (($nB % 2) ? $nB : $nB - 1) * 0.51}]
    R m2 [expr {$cxA - 0.405}] [ry 1.35] [expr {$lastodd + 0.15}] [ry 1.65]
    set xt [expr {($cxA + $cxB) / 2.0}]
    stair 2 4 $xt [ry 7.1] 0 0.6
    R m4 [expr {$xt - 0.15}] [ry 7.7] [expr {$xt + 0.15}] $rowt
    row s${k}t $xt $rowt
    stair 2 4 $cxA [ry 1.5] 0 0.6
    R m4 [expr {$cxA - 0.15}] [ry 2.1] [expr {$cxA + 0.15}] $rowb
    row s${k}b $cxA $rowb
    return [list [expr {$cxA - 0.405}] [expr {$cxC + 0.405}]]
}
# a Metal3 row at y from the net's track to x, with the track's via
proc row {n x y} {
    global tx
    set t $tx($n)
    R m3 [expr {min($t, $x) - 0.15}] [expr {$y - 0.15}] [expr {max($t, $x) + 0.15}] [expr {$y + 0.15}]
    via 3 $t $y
    via 3 $x $y
    reach $n $y
    global tbot
    set tbot($n) $y
}
set rowy {}
for {set i 0} {$i < 8} {incr i} { lappend rowy [expr {$yB - 1.2 - 0.8 * $i}] }
set xl [expr {$xL - $pmax + 1.0}]
lassign [swcell 4 [expr {$xl + 0.405}] [lindex $rowy 0] [lindex $rowy 1]] x1 x2
lassign [swcell 3 [expr {$x2 + 1.5}] [lindex $rowy 2] [lindex $rowy 3]] x3 x4
lassign [swcell 2 [expr {$xR + 1.0 + 0.405}] [lindex $rowy 4] [lindex $rowy 5]] x5 x6
lassign [swcell 1 [expr {$x6 + 1.5}] [lindex $rowy 6] [lindex $rowy 7]] x7 x8
set sx0 [expr {$x1 - 0.2}]
set sx1 [expr {$x8 + 0.2}]
# ctop and cbot lines, and their tracks' ends
R m2 $sx0 [ry 7.55] $sx1 [ry 7.85]
R m2 $sx0 [ry 0.75] $sx1 [ry 1.05]
L ctop m2 [expr {$tx(ctop) - 0.6}] [ry 7.7]
L cbot m2 [expr {$tx(cbot) + 0.6}] [ry 0.9]
stair 2 4 $tx(ctop) [ry 7.7] 0 0.6
set tbot(ctop) [ry 8.3]
stair 2 4 $tx(cbot) [ry 0.9] 0 0.6
set tbot(cbot) [ry 1.5]
foreach n $tracks { R m4 [expr {$tx($n) - 0.15}] $tbot($n) [expr {$tx($n) + 0.15}] $ttop($n) }
# taps and well of the switch row
R nwell [expr {$sx0 - 0.5}] [ry 4.45] [expr {$sx1 + 0.5}] [ry 8.91]
R ntap $sx0 [ry 8.1] $sx1 [ry 8.6]
R ntapc [expr {$sx0 + 0.1}] [ry 8.27] [expr {$sx1 - 0.1}] [ry 8.43]
R ptap $sx0 [ry 0] $sx1 [ry 0.5]
R ptapc [expr {$sx0 + 0.1}] [ry 0.17] [expr {$sx1 - 0.1}] [ry 0.33]
set xvdd [expr {$xe + 0.82}]                      ;# the rail risers, just outside the capacitor rows
set xvss [expr {$xe + 0.12}]
R m1 [expr {$xvdd - 0.15}] [ry 8.15] $sx1 [ry 8.55]
R m1 [expr {$xvss - 0.15}] [ry 0.05] $sx1 [ry 0.45]

# vdd and vss from the inverters' tap rows to the switch row's, on Metal3 between the blocks
R m1 $xa1 [expr {$tap - 0.2}] [expr {$xvdd + 0.15}] [expr {$tap + 0.2}]
R m1 $xa1 [my [expr {$tap + 0.2}]] [expr {$xvss + 0.15}] [my [expr {$tap - 0.2}]]
foreach {x yt yb} [list $xvdd $tap [ry 8.35] $xvss [my $tap] [ry 0.25]] {
    via 1 $x $yt
    via 2 $x $yt
    via 1 $x $yb
    via 2 $x $yb
    R m2 [expr {$x - 0.3}] [expr {$yt - 0.15}] [expr {$x + 0.3}] [expr {$yt + 0.15}]
    R m2 [expr {$x - 0.3}] [expr {$yb - 0.15}] [expr {$x + 0.3}] [expr {$yb + 0.15}]
    R m3 [expr {$x - 0.15}] $yb [expr {$x + 0.15}] $yt
}

# ================================================================ write
select top cell
expand
file mkdir [file dirname $OUT]
gds write $OUT
puts "fia_core.tcl: wrote $OUT"
quit -noprompt
