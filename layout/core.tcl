# Core of GEMLINE-CHOPPER (input chopper and OTA1) for Magic 8.3 on IHP SG13G2; sizes as in xschem/core.sch

# SIZES (um)
set PAIR_DEV  hvpmos    ;# pmos (sg13_lv_pmos) or hvpmos (sg13_hv_pmos)
set PAIR_W    1000      ;# each of the four pair devices
set PAIR_L    0.5
set PAIR_NF   14        ;# fingers per pair device, each the array's full height
set PAIR_BODY tail      ;# the pair's n-well: tail or vdd
set TGN_W 20 ; set TGN_L 0.3  ; set TGN_NF 2    ;# chopper NMOS, fingers of the 10 um row
set TGP_W 40 ; set TGP_L 0.13 ; set TGP_NF 4    ;# chopper PMOS, fingers of the 10 um row
set ML_L 2              ;# loads ML1, ML2 (16 um, two fingers)
set M5_L 2              ;# second stage M5, M6 (5 um)
set MSU_W 1 ; set MSU_L 4 ;# start-up pull-downs MSU1, MSU2
set RL_L   1923         ;# loads RL1, RL2 (rppd, w 0.5)
set RS_L   3850         ;# CMFB sense RS1, RS2
set RDEG_L 58           ;# CMFB degeneration
set RZ_W 1 ; set RZ_L 5 ;# Miller zero resistors
set RSEG   51           ;# longest rppd leg
set CC_W 34             ;# Miller caps CC1, CC2 (square)
set CS_W 20             ;# CMFB caps CS1, CS2 (square)

# SETUP
drc off
cellname rename (UNNAMED) core
load core
box values 0 0 0 0
snap internal
set G 0.005
proc q {v} { return [expr {round($v / $::G) * $::G}] }
proc r {layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}
set shapes {}
proc keep {layer net x1 y1 x2 y2} {
    # Metal of one net; refuses a short to another net's shape on the same layer
    foreach s $::shapes {
        lassign $s l n a b c d
        if {$l eq $layer && $n ne $net && $x1 < $c + 0.21 && $a < $x2 + 0.21 && $y1 < $d + 0.21 && $b < $y2 + 0.21} {
            error "$net on $layer at ($x1 $y1 $x2 $y2) meets $n at ($a $b $c $d)"
        }
    }
    lappend ::shapes [list $layer $net $x1 $y1 $x2 $y2]
    r $layer $x1 $y1 $x2 $y2
}
proc via {n x y {p 0.3}} {
    # Via n (1..4) of 0.2 um at (x, y) with metal pads of p
    set h [expr {$p / 2.0}]
    r m$n [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    r m[expr {$n + 1}] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    r via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc hwire {layer net y x1 x2 {w 0.3}} { keep $layer $net $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc vwire {layer net x y1 y2 {w 0.3}} { keep $layer $net [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }
proc on {layer net x y} {
    # Is (x, y) on a shape of net on layer?
    foreach s $::shapes {
        lassign $s l n a b c d
        if {$l eq $layer && $n eq $net && $x >= $a && $x <= $c && $y >= $b && $y <= $d} { return 1 }
    }
    return 0
}
proc m3 {net x y1 y2} {
    # Vertical Metal3, with Via2 on every Metal2 of its net that it crosses
    vwire m3 $net $x $y1 $y2
    foreach s $::shapes {
        lassign $s l n a b c d
        if {$l eq "m2" && $n eq $net && $x - 0.15 >= $a - 1e-6 && $x + 0.15 <= $c + 1e-6 && ($b + $d) / 2.0 >= $y1 && ($b + $d) / 2.0 <= $y2} {
            via 2 $x [expr {($b + $d) / 2.0}]
        }
    }
}
proc m4 {net y x1 x2} {
    # Horizontal Metal4, with Via3 on every Metal3 of its net that it crosses
    hwire m4 $net $y $x1 $x2
    foreach s $::shapes {
        lassign $s l n a b c d
        if {$l eq "m3" && $n eq $net && $y - 0.15 >= $b - 1e-6 && $y + 0.15 <= $d + 1e-6 && ($a + $c) / 2.0 >= $x1 && ($a + $c) / 2.0 <= $x2} {
            via 3 [expr {($a + $c) / 2.0}] $y
        }
    }
}
proc tag {net layer x y} {
    # Port label on metal
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    label $net c $layer
}

# MOS ROW: one diffusion, regions sd (n+1 nets) and gates g (n nets); Metal2 buses above (sd) and below (gates)
set SDW 0.38
proc busy {y0 w k} { return [expr {$y0 + $w + 0.55 + 0.6 * $k}] }
proc gbusy {y0 k} { return [expr {$y0 - 1.0 - 0.6 * $k}] }
proc uniq {l} { set o {} ; foreach e $l { if {[lsearch -exact $o $e] < 0} { lappend o $e } } ; return $o }
proc mosrow {kind x0 y0 w l sd g {sdo {}} {go {}} {bx1 {}} {bx2 {}} {wb {}}} {
    # sdo, go: order of the buses above and below; bx1, bx2: their extent; wb: diffusion height that sets them
    set diff [dict get {p pdiff n ndiff hp hvpdiff hn hvndiff} $kind]
    set dc   [dict get {p pdc n ndc hp hvpdc hn hvndc} $kind]
    set n [llength $g]
    set pitch [expr {$::SDW + $l}]
    set x1 [expr {$x0 + ($n + 1) * $::SDW + $n * $l}]
    if {$bx1 eq {}} { set bx1 $x0 } ; if {$bx2 eq {}} { set bx2 $x1 }
    if {$sdo eq {}} { set sdo [uniq $sd] } ; if {$go eq {}} { set go [uniq $g] } ; if {$wb eq {}} { set wb $w }
    r $diff $x0 $y0 $x1 [expr {$y0 + $w}]
    foreach net [uniq $sd] { hwire m2 $net [busy $y0 $wb [lsearch $sdo $net]] $bx1 $bx2 }
    foreach net [uniq $g] { hwire m2 $net [gbusy $y0 [lsearch $go $net]] $bx1 $bx2 }
    for {set i 0} {$i <= $n} {incr i} {
        set xc [expr {$x0 + $i * $pitch + $::SDW / 2.0}]
        set net [lindex $sd $i]
        set yb [busy $y0 $wb [lsearch $sdo $net]]
        keep m1 $net [expr {$xc - 0.105}] [expr {$y0 + 0.02}] [expr {$xc + 0.105}] [expr {$yb + 0.15}]
        r $dc [expr {$xc - 0.08}] [expr {$y0 + 0.07}] [expr {$xc + 0.08}] [expr {$y0 + $w - 0.07}]
        via 1 $xc $yb
    }
    for {set i 0} {$i < $n} {incr i} {
        set xg [expr {$x0 + $::SDW + $i * $pitch}]
        set xc [expr {$xg + $l / 2.0}]
        set net [lindex $g $i]
        set hp [expr {max($l / 2.0, 0.15)}]
        r poly $xg [expr {$y0 - 0.3}] [expr {$xg + $l}] [expr {$y0 + $w + 0.18}]
        r poly [expr {$xc - $hp}] [expr {$y0 - 0.6}] [expr {$xc + $hp}] [expr {$y0 - 0.3}]
        set yb [gbusy $y0 [lsearch $go $net]]
        keep m1 $net [expr {$xc - 0.105}] [expr {$yb - 0.15}] [expr {$xc + 0.105}] [expr {$y0 - 0.32}]
        r pc [expr {$xc - 0.08}] [expr {$y0 - 0.53}] [expr {$xc + 0.08}] [expr {$y0 - 0.37}]
        via 1 $xc $yb
    }
    return $x1
}
proc below {ng} { return [expr {0.85 + 0.6 * $ng}] }  ;# gate zone under the diffusion, with the gap to the next row
proc above {nsd} { return [expr {0.1 + 0.6 * $nsd}] }

# GUARD RING: tap diffusion of 0.3 um with a contact strip and Metal1, outer corner (x1, y1) (x2, y2)
proc ring {kind net x1 y1 x2 y2} {
    set sd [dict get {n nsd p psd} $kind] ; set sc [dict get {n nsc p psc} $kind]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.3}]  $x1 [expr {$y2 - 0.3}] $x2 $y2 \
                          $x1 $y1 [expr {$x1 + 0.3}] $y2  [expr {$x2 - 0.3}] $y1 $x2 $y2] {
        r $sd $a $b $c $d
        keep m1 $net $a $b $c $d
    }
    foreach {a b c d} [list [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y1 + 0.23}] \
                          [expr {$x1 + 0.07}] [expr {$y2 - 0.23}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}] \
                          [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x1 + 0.23}] [expr {$y2 - 0.07}] \
                          [expr {$x2 - 0.23}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]] {
        r $sc $a $b $c $d
    }
}

# RPPD SERPENTINE: n legs of length l, one poly body bent at alternate ends under the salicide block, so that
# Magic extracts one rppd; heads and contacts only at the two ends, on the side dir (1: bottom, -1: top) when n is
# even, else b on the other side. Returns the x of the two terminals and the y of their contacts.
set RPITCH 0.9
proc rstring {name a b x0 y0 n l w dir} {
    set yb [expr {$dir > 0 ? $y0 : $y0 + $l}]  ;# terminal side
    set yt [expr {$dir > 0 ? $y0 + $l : $y0}]
    set p [expr {$w + $::RPITCH - 0.5}]
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$x0 + $i * $p}]
        r pres $x $y0 [expr {$x + $w}] [expr {$y0 + $l}]
    }
    for {set i 0} {$i < $n - 1} {incr i} {
        # bend of width w from leg i to leg i + 1
        set x [expr {$x0 + $i * $p}]
        set ye [expr {$i % 2 == 0 ? $yt : $yb}]
        set s [expr {$ye > $y0 ? 1 : -1}]
        r pres $x [expr {min($ye, $ye + $s * $w)}] [expr {$x + $p + $w}] [expr {max($ye, $ye + $s * $w)}]
    }
    set xa [expr {$x0 + $w / 2.0}]
    set xb [expr {$x0 + ($n - 1) * $p + $w / 2.0}]
    set out [list $xa $xb]
    foreach net [list $a $b] xm [list $xa $xb] ye [list $yb [expr {$n % 2 ? $yt : $yb}]] {
        set s [expr {$ye > $y0 ? 1 : -1}]
        set yh [expr {$ye + $s * 0.43}]
        set yc [expr {$ye + $s * 0.28}]
        lappend out $yc
        set x [expr {$xm - $w / 2.0}]
        r poly $x [expr {min($ye, $yh)}] [expr {$x + $w}] [expr {max($ye, $yh)}]
        r pc [expr {$x + 0.07}] [expr {$yc - 0.08}] [expr {$x + $w - 0.07}] [expr {$yc + 0.08}]
        keep m1 $net [expr {$x + 0.02}] [expr {$yc - 0.13}] [expr {$x + $w - 0.02}] [expr {$yc + 0.13}]
    }
    return $out
}
proc leg {l n w} {
    # leg length for a centre line of l, which Magic extracts and LVS holds to the schematic's l (b 0) within 1%;
    # each bend is pitch plus w of it
    return [q [expr {(double($l) - ($n - 1) * ($w + $::RPITCH - 0.5 + $w)) / $n}]]
}
proc nseg {l} { set n [expr {int(ceil(double($l) / $::RSEG))}] ; return [expr {$n + $n % 2}] }

# MIM CAP: top plate (Metal6 over TopVia1) and bottom plate (Metal5), lower left corner at (x, y)
proc mim {top bot x y w l} {
    r mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
    r mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $w - 0.2}] [expr {$y + $l - 0.2}]
    keep m6 $top [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $w - 0.2}] [expr {$y + $l - 0.2}]
    keep m5 $bot [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + $w + 0.6}] [expr {$y + $l + 0.6}]
}

# INPUT PAIR: one row of units of two fingers around a drain, ABBA from the left half's outer end and mirrored in
# the right half, so that both centroids fall on the n-tap strip between the halves; a dummy at each end of a
# half. Every finger spans the row, and the strip and the ring keep each within 20 um of a tie (LU.a).
set fw [expr {double($PAIR_W) / $PAIR_NF}]
set pkind [dict get {pmos p hvpmos hp} $PAIR_DEV]
set hw [expr {($PAIR_NF * 2 + 3) * $SDW + ($PAIR_NF * 2 + 2) * $PAIR_L}]
set pw [expr {2 * $hw + 1.5}]
set pwr [expr {$pw + 1.8}]
set ph [expr {$fw + [below 3] + [above 3] + 1.5}]
set px0 0 ; set py0 0
set pxi [expr {$px0 + 0.9}]
r nwell [expr {$px0 - 0.3}] [expr {$py0 - 0.3}] [expr {$px0 + $pwr + 0.3}] [expr {$py0 + $ph + 0.3}]
set y0 [expr {$py0 + 0.6 + [below 3]}]
set ymid [expr {$y0 + $fw / 2.0}]
foreach half {0 1} {
    set sd {tail tail} ; set g {tail}
    for {set j 0} {$j < $PAIR_NF} {incr j} {
        set i [expr {$half ? $PAIR_NF + $j : $j}]
        set a [expr {($i % 4 == 0) || ($i % 4 == 3)}]
        lappend sd [expr {$a ? "d1" : "d2"}] tail
        lappend g {*}[expr {$a ? "gp gp" : "gn gn"}]
    }
    lappend sd tail ; lappend g tail
    mosrow $pkind [expr {$pxi + $half * ($hw + 1.5)}] $y0 $fw $PAIR_L $sd $g {tail d1 d2} {tail gp gn} \
        [expr {$pxi - 0.3}] [expr {$pxi + $pw + 0.3}]
}
ring n $PAIR_BODY [expr {$pxi + $hw + 0.6}] $py0 [expr {$pxi + $hw + 0.9}] [expr {$py0 + $ph}]
ring n $PAIR_BODY $px0 $py0 [expr {$px0 + $pwr}] [expr {$py0 + $ph}]

# RIGHT COLUMN: NMOS block (p-tap ring) under the PMOS block (n-well, n-tap ring)
set cx0 [expr {$px0 + $pwr + 2.4}] ;# n-wells of two nets 1.8 um apart (NW.b1)
set cw 49.0
set cx1 [expr {$cx0 + $cw}]
proc islands {kind y0 wb sdo go list} {
    # list: {w l sd g} per island, placed left to right; buses span the column
    set x [expr {$::cx0 + 1.2}]
    foreach isl $list {
        lassign $isl w l sd g
        set x [expr {[mosrow $kind $x $y0 $w $l $sd $g $sdo $go [expr {$::cx0 + 0.6}] [expr {$::cx1 - 0.6}] $wb] + 0.6}]
    }
    return [expr {$y0 + $wb + [above [llength $sdo]]}]
}
proc rep {n args} { set o {} ; for {set i 0} {$i < $n} {incr i} { lappend o {*}$args } ; return $o }
set tgn [expr {$TGN_NF}] ; set tgnw [expr {double($TGN_W) / $TGN_NF}]
set tgp [expr {$TGP_NF}] ; set tgpw [expr {double($TGP_W) / $TGP_NF}]
set ny0 0
set y [expr {$ny0 + 0.6}]
# loads ML1, ML2 interleaved ABBA
set go {dcm} ; set sdo {vss d1 d2}
set y [islands n [expr {$y + [below 1]}] 8 $sdo $go [list \
    [list 8 $ML_L {d1 vss d2 vss d1} {dcm dcm dcm dcm}]]]
# second stage M5, M6; chopper NMOS; CMFB mirrors MC, MN, MD; start-up pull-downs MSU1, MSU2
set go {d1 d2 ph1 ph2 cma cmb vcms} ; set sdo {vss o1p o1n inp inn chp chn cma vcp cmb}
set tg1 [concat inp [rep [expr {$tgn / 2}] chp inp] [rep [expr {$tgn / 2}] chn inp]]
set tg2 [concat inn [rep [expr {$tgn / 2}] chn inn] [rep [expr {$tgn / 2}] chp inn]]
set tgg [concat [rep $tgn ph1] [rep $tgn ph2]]
set y [islands n [expr {$y + [below [llength $go]]}] 10 $sdo $go [list \
    [list 5 $M5_L {o1p vss o1n} {d1 d2}] \
    [list $tgnw $TGN_L $tg1 $tgg] \
    [list $tgnw $TGN_L $tg2 $tgg] \
    [list 2 4 {cma vss vcp} {cma cma}] \
    [list 2 4 {cmb vss} {cmb}] \
    [list $MSU_W $MSU_L {o1p vss o1n} {vcms vcms}]]]
# bleeders MW1, MW2 and their mirror MBW2
set go {vbw} ; set sdo {vss o1p o1n vbw}
set y [islands n [expr {$y + [below 1]}] 0.5 $sdo $go [list \
    [list 0.5 12 {o1p vss o1n} {vbw vbw}] \
    [list 0.5 12 {vss vbw} {vbw}]]]
set ny1 [expr {$y + 0.6}]
ring p vss $cx0 $ny0 $cx1 $ny1

set py1 [expr {$ny1 + 1.0}]
set y [expr {$py1 + 0.6}]
# bias mirror: MTB and MBD, MTA and tail source MT, MBW1
set go {ib1} ; set sdo {vdd tail ib1 tcma tcmb vbw vcp}
set y [islands p [expr {$y + [below 1]}] 10 $sdo $go [list \
    [list 5 1 {tcmb vdd ib1} {ib1 ib1}] \
    [list 5 1 {tcma vdd} {ib1}] \
    [list 10 1 [concat vdd [rep 5 tail vdd]] [rep 10 ib1]] \
    [list 1 1 {vbw vdd} {ib1}]]]
# chopper PMOS; CMFB pair MA, MB; second-stage sources M7, M8 and their diode MPD
set go {ph1b ph2b vcms vcm1 vcp} ; set sdo {vdd inp inn chp chn cma tcma cmb tcmb o1p o1n vcp}
set tp1 [concat inp [rep [expr {$tgp / 2}] chp inp] [rep [expr {$tgp / 2}] chn inp]]
set tp2 [concat inn [rep [expr {$tgp / 2}] chn inn] [rep [expr {$tgp / 2}] chp inn]]
set tpg [concat [rep $tgp ph1b] [rep $tgp ph2b]]
set y [islands p [expr {$y + [below [llength $go]]}] 10 $sdo $go [list \
    [list $tgpw $TGP_L $tp1 $tpg] \
    [list $tgpw $TGP_L $tp2 $tpg] \
    [list 10 1 {cma tcma} {vcms}] \
    [list 10 1 {cmb tcmb} {vcm1}] \
    [list 10 2 {o1p vdd o1n} {vcp vcp}] \
    [list 3 2 {vcp vdd} {vcp}]]]
set py2 [expr {$y + 0.6}]
ring n vdd $cx0 $py1 $cx1 $py2
r nwell [expr {$cx0 - 0.3}] [expr {$py1 - 0.3}] [expr {$cx1 + 0.3}] [expr {$py2 + 0.3}]
set top [expr {max($py2, $py0 + $ph)}]

# RESISTORS: tier 1 under the devices (ends up), tier 2 over them (ends down); RZ straight, of one leg (n 1)
proc tier {y0 dir list} {
    # list: {name a b l w ?n?}; returns {name {xa xb yca ycb}}
    set x 0.0 ; set out {}
    foreach e $list {
        lassign $e name a b l w n
        if {$n eq {}} { set n [nseg $l] }
        set ls [leg $l $n $w]
        set y [expr {$dir > 0 ? $y0 : $y0 - $ls}]
        lappend out $name [rstring $name $a $b $x $y $n $ls $w $dir]
        set x [expr {$x + ($n - 1) * ($w + $::RPITCH - 0.5) + $w + 0.9}]
    }
    return $out
}
set t1 [tier -1.3 -1 [list [list rl1 d1 dcm $RL_L 0.5] [list rs1 o1p vcms $RS_L 0.5] [list rz1 o1p z1 $RZ_L $RZ_W 1] \
    [list rdeg tcma tcmb $RDEG_L 0.5]]]
set t2 [tier [expr {$top + 1.3}] 1 [list [list rl2 d2 dcm $RL_L 0.5] [list rs2 o1n vcms $RS_L 0.5] \
    [list rz2 o1n z2 $RZ_L $RZ_W 1]]]

# MIM CAPS over the resistors: top plate's tab to the left, bottom plate's to the right, each ending on a Metal3 pad
proc pad3 {net x y} {
    via 3 $x $y 0.4 ; keep m3 $net [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
proc cap {top bot x y w} {
    mim $top $bot $x $y $w $w
    set yc [expr {$y + $w / 2.0}]
    keep m6 $top [expr {$x - 3.6}] [expr {$yc - 1.0}] [expr {$x + 0.2}] [expr {$yc + 1.0}]
    r via5 [expr {$x - 3.05}] [expr {$yc - 0.45}] [expr {$x - 2.15}] [expr {$yc + 0.45}]
    keep m5 $top [expr {$x - 3.3}] [expr {$yc - 0.7}] [expr {$x - 1.9}] [expr {$yc + 0.7}]
    via 4 [expr {$x - 2.6}] $yc 0.4 ; pad3 $top [expr {$x - 2.6}] $yc
    keep m5 $bot [expr {$x + $w + 0.6}] [expr {$yc - 0.5}] [expr {$x + $w + 3.0}] [expr {$yc + 0.5}]
    via 4 [expr {$x + $w + 2.4}] $yc 0.4 ; pad3 $bot [expr {$x + $w + 2.4}] $yc
    return [list [expr {$x - 2.6}] [expr {$x + $w + 2.4}] $yc]
}
set cc1 [cap d1 z1 6 [expr {-8.0 - $CC_W}] $CC_W]
set c1 [cap vcms o1p 73 [expr {-8.0 - $CS_W}] $CS_W]
set cc2 [cap d2 z2 6 [expr {$top + 8.0}] $CC_W]
set c2 [cap vcms o1n 73 [expr {$top + 8.0}] $CS_W]

# ROUTING: a Metal3 track per net and column over its Metal2 buses, Metal2 lines over the resistors, Metal4 across
proc tap {net x y} { via 1 $x $y 0.4 ; keep m2 $net [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
proc track {net x} {
    set lo 1e9 ; set hi -1e9
    foreach s $::shapes {
        lassign $s l n a b c d
        if {$l eq "m2" && $n eq $net && $x - 0.15 >= $a - 1e-6 && $x + 0.15 <= $c + 1e-6} {
            set lo [expr {min($lo, $b)}] ; set hi [expr {max($hi, $d)}]
        }
    }
    m3 $net $x [expr {$lo - 0.3}] [expr {$hi + 0.3}]
}
proc line {net y points} {
    # Metal2 at y through points {x y_of_its_pad ...}, each pad reached by a Metal3 stub
    set xs {}
    foreach {x yp} $points { lappend xs $x }
    hwire m2 $net $y [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    foreach {x yp} $points {
        if {$yp ne {}} { m3 $net $x [expr {min($y, $yp) - 0.15}] [expr {max($y, $yp) + 0.15}] }
    }
}
proc rt {t name which} { set e [dict get $t $name] ; return [list [lindex $e $which] [lindex $e [expr {2 + $which}]]] }
proc tapr {t name which net} { lassign [rt $t $name $which] x y ; tap $net $x $y ; return [list $x $y] }
proc busy_of {net x} {
    foreach s $::shapes {
        lassign $s l n a b c d
        if {$l eq "m2" && $n eq $net && $x >= $a && $x <= $c} { return [expr {($b + $d) / 2.0}] }
    }
    error "no bus of $net at $x"
}
set xc [expr {$pxi + $pw / 2.0}]
set px [dict create gp [expr {$xc - 4.8}] gn [expr {$xc + 4.8}] d1 [expr {$xc - 2.4}] d2 [expr {$xc + 2.4}] \
    tail $xc]
set cnets {vss vdd inp inn chp chn ph1 ph2 ph1b ph2b o1p o1n ib1 vcm1 tail d1 d2 dcm vcms tcma tcmb cma cmb vcp vbw}
set cx [dict create]
set k 0
foreach net $cnets { dict set cx $net [expr {$cx0 + 1.5 + 0.8 * $k}] ; incr k }
# ring taps
foreach x [list [expr {$xc - 14.4}] [expr {$xc + 14.4}]] {
    foreach y [list [expr {$py0 + 0.15}] [expr {$py0 + $ph - 0.15}]] { tap $PAIR_BODY $x $y }
    track $PAIR_BODY $x
}
tap $PAIR_BODY $xc $ymid
tap vdd [dict get $cx vdd] [expr {$py1 + 0.15}] ; tap vdd [dict get $cx vdd] [expr {$py2 - 0.15}]
tap vss [dict get $cx vss] [expr {$ny0 + 0.15}] ; tap vss [dict get $cx vss] [expr {$ny1 - 0.15}]
# resistor and capacitor lines, tier 1
set y1 -2.0
line d1   $y1 [concat [tapr $t1 rl1 0 d1] [lindex $cc1 0] [lindex $cc1 2] [dict get $px d1] {}]
line dcm  [expr {$y1 - 0.6}] [concat [tapr $t1 rl1 1 dcm] [dict get $cx dcm] {}]
line o1p  [expr {$y1 - 2.4}] [concat [tapr $t1 rs1 0 o1p] [tapr $t1 rz1 0 o1p] [lindex $c1 1] [lindex $c1 2] [dict get $cx o1p] {}]
line vcms [expr {$y1 - 3.0}] [concat [tapr $t1 rs1 1 vcms] [lindex $c1 0] [lindex $c1 2] [dict get $cx vcms] {}]
line z1   [expr {$y1 - 3.6}] [concat [tapr $t1 rz1 1 z1] [lindex $cc1 1] [lindex $cc1 2]]
line tcma [expr {$y1 - 1.2}] [concat [tapr $t1 rdeg 0 tcma] [dict get $cx tcma] {}]
line tcmb [expr {$y1 - 1.8}] [concat [tapr $t1 rdeg 1 tcmb] [dict get $cx tcmb] {}]
# tier 2
set y2 [expr {$top + 2.0}]
line d2   $y2 [concat [tapr $t2 rl2 0 d2] [lindex $cc2 0] [lindex $cc2 2] [dict get $px d2] {}]
line dcm  [expr {$y2 + 0.6}] [concat [tapr $t2 rl2 1 dcm] [dict get $cx dcm] {}]
line o1n  [expr {$y2 + 1.2}] [concat [tapr $t2 rs2 0 o1n] [tapr $t2 rz2 0 o1n] [lindex $c2 1] [lindex $c2 2] [dict get $cx o1n] {}]
line vcms [expr {$y2 + 1.8}] [concat [tapr $t2 rs2 1 vcms] [lindex $c2 0] [lindex $c2 2] [dict get $cx vcms] {}]
line z2   [expr {$y2 + 2.4}] [concat [tapr $t2 rz2 1 z2] [lindex $cc2 1] [lindex $cc2 2]]
# tracks
dict for {net x} $px { track $net $x }
track tail [expr {$xc - 9.6}] ; track tail [expr {$xc + 9.6}]
dict for {net x} $cx { track $net $x }
# across the columns
foreach net {tail d1 d2} {
    set xr [dict get $cx $net] ; set yb [busy_of $net $xr]
    m3 $net [dict get $px $net] [expr {$yb - 0.3}] [expr {$py0 + $ph - 1.0}]
    m4 $net $yb [expr {[dict get $px $net] - 0.15}] [expr {$xr + 0.15}]
}

# PORTS
foreach net {inp inn ph1 ph1b ph2 ph2b chp chn o1p o1n ib1 vcm1} { tag $net m3 [dict get $cx $net] [busy_of $net [dict get $cx $net]] }
foreach net {gp gn} { tag $net m3 [dict get $px $net] [busy_of $net [dict get $px $net]] }
tag vdd m1 [expr {$cx0 + 0.15}] [expr {($py1 + $py2) / 2.0}]
tag vss m1 [expr {$cx0 + 0.15}] [expr {($ny0 + $ny1) / 2.0}]
# OUTPUT (run in the build folder)
select top cell
save core
gds write core
quit -noprompt
