# PELAD core layout

# Sizes, one line a device: total width and length (um), fingers as in the schematic
array set size {
    MPO {600 0.5 60}   MNO {200 0.5 20}
    M2A {600 0.6 60}   M2B {600 0.6 60}  M2T {140 1 70}
    M1A {300 0.45 30}  M1B {300 0.45 30}  M1T {80 1 10}
    H2N {1 0.45 1}     H2P {2 0.45 1}     H1N {1 0.45 1}    H1P {2 0.45 1}
    MFN {80 0.5 8}     MFP {240 0.5 24}
    M21 {24 0.5 4}     M22 {8 1 1}        MB2 {360 1 45}
    M11 {80 0.5 4}     M12 {30 1 2}       MB1 {90 1 5}
    MKN1 {8 0.5 1}     MKN2 {8 0.5 1}     MKP1 {12 0.5 1}   MKP2 {12 0.5 1}
}

# MIM sides (w l, um) and rsil bodies (w l, um)
array set mim {
    CD1 {18 18}  CD2 {18 18}  Cm {18.2 18.2}  CXP {63.2 63.2}  CXN {68.3 68.3}
    Cc {22.4 22.4}  Ca1 {25.8 25.8}  CB1 {25.8 25.8}  Ca2 {51 51}
}
array set rsil {Rm {1 70} RB1 {1 142.9} RB2 {4 66.8}}

set ports {VDD VSS XGN XGP CCS FTM FTO FBO OUT NB NC PB PC NS PS ABN ABP VMID EN_H ENB_H HOLD_H HOLDB_H}
set wide {VDD 2.0 VSS 2.0 OUT 2.0}

# Geometry helpers, in um on the 5 nm grid
proc snap {v} { return [expr {round($v * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    global plan ext row
    foreach v {x1 y1 x2 y2} { set $v [snap [set $v]] }
    if {$y1 < $ext($row,lo)} { set ext($row,lo) $y1 }
    if {$y2 > $ext($row,hi)} { set ext($row,hi) $y2 }
    if {$plan} return
    global base
    set b $base($row)
    box values ${x1}um [expr {$y1 + $b}]um ${x2}um [expr {$y2 + $b}]um
    paint $layer
}

proc pad {layer x y {h 0.195}} { rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }

# stack of pads and single cuts from metal $from up to metal4
proc stack {x y from} {
    for {set m $from} {$m <= 4} {incr m} { pad metal$m $x $y }
    for {set m $from} {$m < 4} {incr m} { pad via$m $x $y 0.1 }
}

# a metal4 stub from (x, y) into the channel above or below this row
proc stub {net x y dir} {
    global stubs row
    lappend stubs [list $row $net [snap $x] [snap $y] $dir]
}

# place a generated cell with its origin at (x, y) of this row
proc place {name gencell params x y {orient 0}} {
    global plan base row cells
    if {$plan} return
    set key "$gencell $params"
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sg13g2::$gencell {*}$params]
    }
    load pelad_core
    set y [snap [expr {$y + $base($row)}]]
    box values 0 0 0 0
    if {$orient == 0} {
        getcell $cells($key) child 0 0 parent [snap $x]um ${y}um
    } else {
        getcell $cells($key) $orient child 0 0 parent [snap $x]um ${y}um
    }
    identify $name
}

# MOS fingers: column k of nf + 1 at x0 + (k - nf/2) * pitch; the diffusion spans y 0 to w
proc mos {name type x w l nf} {
    global dev top
    set top [expr {max($top, $w + 1.0)}]
    set pitch [expr {$l + 0.38}]
    set params [list w $w l $l nf $nf guard 0 viagate 0 botc 0 doports 0]
    set x0 [snap [expr {$x + $nf * $pitch / 2.0 + 0.3}]]
    place $name sg13_hv_$type $params $x0 [expr {$w / 2.0 + 0.095}]
    set dev($name) [list $x0 $pitch $nf $w $l]
    return [snap [expr {$x + $nf * $pitch + 0.6}]]
}

proc col {name k} {
    global dev
    lassign $dev($name) x0 pitch nf
    return [snap [expr {$x0 + ($k - $nf / 2.0) * $pitch}]]
}

# strips of the given columns to a metal2 bar above the gate (up) or below the device (down)
proc bar {name cols dir} {
    global dev
    lassign $dev($name) x0 pitch nf w
    set xs [lmap k $cols {col $name $k}]
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.1}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.1}]
    if {$dir eq "up"} {
        foreach x $xs { rect metal2 [expr {$x - 0.1}] [expr {$w - 0.03}] [expr {$x + 0.1}] [expr {$w + 0.9}] }
        rect metal2 $left [expr {$w + 0.9}] $right [expr {$w + 1.3}]
        return [expr {$w + 1.1}]
    }
    foreach x $xs { rect metal2 [expr {$x - 0.1}] -0.9 [expr {$x + 0.1}] 0.03 }
    rect metal2 $left -0.9 $right -0.5
    return -0.7
}

# metal1 over the gate contacts of fingers first..last
proc gates {name first last {inset 0.19}} {
    global dev
    lassign $dev($name) x0 pitch nf w l
    set left [expr {[col $name $first] + $inset}]
    set right [expr {[col $name [expr {$last + 1}]] - $inset}]
    rect metal1 $left [expr {$w + 0.14}] $right [expr {$w + 0.30}]
}

# gate contact to metal4 above drain column k
proc gatetap {name k net} {
    global dev
    lassign $dev($name) x0 pitch nf w
    set x [col $name $k]
    rect metal1 [expr {$x - 0.18}] [expr {$w + 0.14}] [expr {$x + 0.18}] [expr {$w + 0.58}]
    stack $x [expr {$w + 0.40}] 1
    stub $net $x [expr {$w + 0.40}] up
}

# tie a dummy finger's gate to its outer column
proc dummy {name finger outer} {
    global dev
    lassign $dev($name) x0 pitch nf w l
    set x [col $name $outer]
    set xg [expr {[col $name $finger] + $pitch / 2.0}]
    set xa [expr {min($x - 0.15, $xg - $l / 2.0)}]
    set xb [expr {max($x + 0.15, $xg + $l / 2.0)}]
    rect metal1 $xa [expr {$w + 0.14}] $xb [expr {$w + 0.30}]
    rect metal1 [expr {$x - 0.15}] [expr {$w - 0.2}] [expr {$x + 0.15}] [expr {$w + 0.30}]
}

# one device: drains down, sources up, gates tapped at the middle drain column
proc fet {name type x d g s {dummies 0} {taps 1}} {
    global size
    lassign $size($name) wt l nf
    set w [snap [expr {double($wt) / $nf}]]
    set n [expr {$nf + 2 * $dummies}]
    set next [mos $name $type $x $w $l $n]
    set drains {}; set sources {}
    for {set k 0} {$k <= $n} {incr k} {
        if {$k % 2 == $dummies % 2 || ($dummies && ($k == 0 || $k == $n))} {
            lappend sources $k
        } else {
            lappend drains $k
        }
    }
    set yd [bar $name $drains down]
    set ys [bar $name $sources up]
    gates $name $dummies [expr {$n - 1 - $dummies}] [expr {$dummies ? 0.19 : 0}]
    if {$dummies} { dummy $name 0 0; dummy $name [expr {$n - 1}] $n }
    set step [expr {max(1, [llength $drains] / $taps)}]
    for {set i [expr {$step / 2}]} {$i < [llength $drains]} {incr i $step} {
        set k [lindex $drains $i]
        gatetap $name $k $g
        set xd [col $name $k]
        stack $xd $yd 2
        stub $d $xd $yd down
    }
    set step [expr {max(1, [llength $sources] / $taps)}]
    for {set i [expr {$step / 2}]} {$i < [llength $sources]} {incr i $step} {
        set xs [col $name [lindex $sources $i]]
        stack $xs $ys 2
        stub $s $xs $ys up
    }
    gap $next
    return $next
}

# note the middle of the space after a device, for ties
proc gap {x} {
    global gaps row
    lappend gaps($row) [snap [expr {$x + 0.75}]]
}

# interdigitated pair, units of two fingers about a shared drain in ABBA order, a dummy at each end
proc pair {a b type x da ga db gb s} {
    global size dev
    lassign $size($a) wt l nf
    if {$nf % 2 || $size($a) ne $size($b)} { error "$a and $b must be equal, in pairs of fingers" }
    set w [snap [expr {double($wt) / $nf}]]
    set n [expr {2 * $nf + 2}]
    set name $a$b
    set next [mos $name $type $x $w $l $n]
    set sources {0}
    for {set k 1} {$k <= $n} {incr k 2} { lappend sources $k }
    lappend sources $n
    set ys [bar $name $sources up]
    dummy $name 0 0; dummy $name [expr {$n - 1}] $n
    for {set u 0} {$u < $nf} {incr u} {
        set k [expr {2 * $u + 2}]
        set x [col $name $k]
        if {($u % 4) == 0 || ($u % 4) == 3} { set d $da; set g $ga } else { set d $db; set g $gb }
        gates $name [expr {$k - 1}] $k
        gatetap $name $k $g
        rect metal2 [expr {$x - 0.1}] -0.5 [expr {$x + 0.1}] 0.03
        stack $x -0.32 2
        stub $d $x -0.32 down
    }
    foreach i {1 3} {
        set xs [col $name [lindex $sources [expr {[llength $sources] * $i / 4}]]]
        stack $xs $ys 2
        stub $s $xs $ys up
    }
    gap $next
    return $next
}

# substrate or well tie along a row, tapped to metal4 at the given x
proc tie {kind x1 x2 y net taps {dir down}} {
    rect hv${kind}subdiff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect hv${kind}subdiffcont [expr {$x1 + 0.2}] [expr {$y - 0.1}] [expr {$x2 - 0.2}] [expr {$y + 0.1}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
    foreach x $taps {
        stack $x $y 1
        stub $net $x $y $dir
    }
}

# rows ------------------------------------------------------------------------------------------

proc row_res {} {
    global rsil
    set x 8
    foreach {name a b} {RB1 FB1 VMID RB2 FB2 VMID Rm XGP RMC} {
        lassign $rsil($name) w l
        set half [expr {$l / 2.0 + 0.2}]
        set xc [expr {$x + $half + 1.5}]
        place X$name rsil [list w $w l $l bar 0 guard 0 doports 0] $xc 0 90
        foreach {net xt} [list $a [expr {$xc - $half}] $b [expr {$xc + $half}]] {
            stack $xt 0 2
            stub $net $xt 0 up
        }
        set x [expr {$xc + $half + 4}]
    }
}

proc row_n {} {
    global gaps align top
    set top 0
    set x 8
    set x [fet H2N nmos $x FB2 HOLD_H VMID]
    set x [fet H1N nmos [expr {$x + 1.5}] FB1 HOLD_H VMID]
    set x [pair M2A M2B nmos [expr {$x + 1.5}] FTM FB2 FTO VMID T2]
    set x [fet M2T nmos [expr {$x + 1.5}] T2 NS VSS 0 2]
    set x [fet MFN nmos [expr {$x + 1.5}] XGN ABN XGP]
    set x [fet M21 nmos [expr {$x + 1.5}] D2 XGN GN]
    set x [fet M22 nmos [expr {$x + 1.5}] GN D2 VSS]
    set x [fet MKN1 nmos [expr {$x + 1.5}] GN ENB_H VSS]
    set x [fet MKN2 nmos [expr {$x + 1.5}] GN HOLD_H VSS]
    set x [fet MNO nmos [expr {$x + 1.5}] OUT GN VSS 1 4]
    if {[info exists align(MB2)]} { set x [expr {max($x, $align(MB2) - 1.5)}] }
    set x [fet MB1 nmos [expr {$x + 1.5}] D1 NB VSS]

    # MB1's 18 um fingers reach past 20 um from the lower tie, so the row gets one above too
    tie p 7 [expr {$x + 1}] -2.0 VSS $gaps(1)
    tie p 7 [expr {$x + 1}] [expr {$top + 1.5}] VSS $gaps(1) up
}

# one nwell about the devices placed by script, tied to net below and, for tall fingers, above
proc well {net x1 script {above 0}} {
    global gaps row top
    upvar 1 x x
    set x $x1
    set gaps($row) {}
    set top 0
    set x2 [uplevel 1 $script]
    tie n [expr {$x1 - 0.2}] [expr {$x2 + 1.0}] -2.0 $net $gaps($row)
    set y2 $top
    if {$above} {
        tie n [expr {$x1 - 0.2}] [expr {$x2 + 1.0}] [expr {$top + 1.5}] $net $gaps($row) up
        set y2 [expr {$top + 2.7}]
    }
    rect nwell [expr {$x1 - 1.2}] -3.2 [expr {$x2 + 2.0}] $y2
    return $x2
}

proc row_p {} {
    global align
    set x [well T1 8 {
        pair M1A M1B pmos $x CCS FB1 FBO VMID T1
    }]
    set x [well VDD [expr {$x + 6}] {
        set x [fet M1T pmos $x T1 PS VDD]
        set x [fet H1P pmos [expr {$x + 1.5}] FB1 HOLDB_H VMID]
        set x [fet H2P pmos [expr {$x + 1.5}] FB2 HOLDB_H VMID]
        set x [fet MKP1 pmos [expr {$x + 1.5}] GP EN_H VDD]
        set x [fet MKP2 pmos [expr {$x + 1.5}] GP HOLDB_H VDD]
        set x [fet M12 pmos [expr {$x + 1.5}] GP D1 VDD]
        fet MPO pmos [expr {$x + 1.5}] OUT GP VDD 1 6
    }]
    set x [well XGN [expr {$x + 6}] {fet MFP pmos $x XGP ABP XGN}]
    # M11's 20 um fingers reach past 20 um from the lower tie (LU.a), so its well gets one above too
    set x [well GP [expr {$x + 6}] {fet M11 pmos $x D1 XGP GP} 1]
    # the FVF current sources one above the other
    well VDD [expr {$x + 6}] {
        set align(MB2) $x
        fet MB2 pmos $x D2 PB VDD 0 2
    }
}

# MIM capacitors in a row, bottom plates (metal5) and top plates (TopMetal1) tapped below
proc row_caps {} {
    global mim
    set x 8
    foreach {name top bottom} {Ca1 OUT FB1 CB1 FB1 VMID Ca2 OUT FB2 Cc GN CCS CXN XGN VSS
                               CXP XGP VSS Cm RMC GP CD1 D1 VDD CD2 D2 VSS} {
        lassign $mim($name) w l
        set xc [expr {$x + $w / 2.0 + 0.6}]
        set yc [expr {5.6 + $l / 2.0}]
        place X$name cap_cmim [list w $w l $l wmax 0 lmax 0 doports 0] $xc $yc
        set xl [expr {$xc - $w / 2.0 - 0.6}]
        rect metal5 $xl 1.5 [expr {$xl + 2}] 5.2
        stack4 [expr {$xl + 1}] 2.0
        stub $bottom [expr {$xl + 1}] 2.0 down
        set xr [expr {$xc + $w / 2.0 - 2.2}]
        rect metal6 [expr {$xr - 1}] 0 [expr {$xr + 1}] $yc
        rect metal5 [expr {$xr - 0.5}] -0.5 [expr {$xr + 0.5}] 1.3
        pad via5 $xr 0.8 0.31
        stack4 $xr -0.1
        stub $top $xr -0.1 down
        set x [expr {$xc + $w / 2.0 + 3.6}]
    }
}

# metal4 pad and one via4 under metal5
proc stack4 {x y} {
    pad metal4 $x $y
    pad via4 $x $y 0.1
}

# channels ---------------------------------------------------------------------------------------

# tracks: the row below reaches the lower ones, the row above the upper ones
proc channels {} {
    global stubs track width wide base ext nrows tracks
    array unset track
    set tracks {}
    set y [expr {$base(0) + $ext(0,hi) + 1.0}]
    for {set c 1} {$c < $nrows} {incr c} {
        foreach half {lower upper} {
            set nets {}
            foreach s $stubs {
                lassign $s r net x y0 dir
                if {($half eq "lower" && $dir eq "up" && $r == $c - 1) ||
                    ($half eq "upper" && $dir eq "down" && $r == $c)} {
                    if {$net ni $nets} { lappend nets $net }
                }
            }
            foreach net [lsort $nets] {
                set w [expr {[dict exists $wide $net] ? [dict get $wide $net] : 0.4}]
                set track($c,$half,$net) [expr {$y + $w / 2.0}]
                set width($net) $w
                lappend tracks [list $net [expr {$y + $w / 2.0}] $c $half]
                set y [expr {$y + $w + 0.8}]
            }
            set y [expr {$y + 1.0}]
        }
        set base($c) [expr {$y - $ext($c,lo)}]
        set y [expr {$base($c) + $ext($c,hi) + 1.0}]
    }
}

proc m {layer x1 y1 x2 y2} {
    foreach v {x1 y1 x2 y2} { set $v [snap [set $v]] }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# the first x from x0 outward that keeps clear of every interval in blocked
proc clear_x {x0 blocked} {
    for {set i 0} {$i < 4000} {incr i} {
        set x [snap [expr {$x0 + ($i % 2 ? 1 : -1) * ($i / 2) * 0.05}]]
        set free 1
        foreach b $blocked {
            if {$x > [lindex $b 0] && $x < [lindex $b 1]} { set free 0; break }
        }
        if {$free} { return $x }
    }
    error "no room for a trunk near $x0"
}

# stubs into their tracks; a net on several tracks gets a metal5 trunk across them
proc wires {} {
    global stubs track width base tracks ports
    set risers {}
    foreach s $stubs {
        lassign $s r net x y0 dir
        set y0 [expr {$y0 + $base($r)}]
        set c [expr {$dir eq "up" ? $r + 1 : $r}]
        set yt $track($c,[expr {$dir eq "up" ? "lower" : "upper"}],$net)
        set y1 [expr {min($y0, $yt) - 0.195}]
        set y2 [expr {max($y0, $yt) + 0.195}]
        m metal4 [expr {$x - 0.195}] $y1 [expr {$x + 0.195}] $y2
        m via3 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
        lappend reach($net,$yt) $x
        lappend risers [list $x $y1 $y2]
    }

    set placed {}
    foreach t $tracks {
        lassign $t net yt
        lappend ys($net) $yt
    }
    foreach net [lsort [array names ys]] {
        if {[llength $ys($net)] < 2} continue
        set w [expr {max($width($net), 0.6)}]
        set y1 [expr {[tcl::mathfunc::min {*}$ys($net)] - $width($net) / 2.0}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys($net)] + $width($net) / 2.0}]
        set xs {}
        foreach yt $ys($net) { lappend xs {*}$reach($net,$yt) }
        set x0 [expr {[tcl::mathfunc::round [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 0.1}]] * 0.05}]
        set blocked {}
        foreach r $risers {
            lassign $r xr ra rb
            if {$rb > $y1 - 1 && $ra < $y2 + 1} {
                lappend blocked [list [expr {$xr - 1.0 - $w / 2.0}] [expr {$xr + 1.0 + $w / 2.0}]]
            }
        }
        foreach p $placed {
            lassign $p xp wp pa pb
            if {$pb > $y1 - 1 && $pa < $y2 + 1} {
                lappend blocked [list [expr {$xp - ($w + $wp) / 2.0 - 1.0}] [expr {$xp + ($w + $wp) / 2.0 + 1.0}]]
            }
        }
        set x [clear_x $x0 $blocked]
        lappend placed [list $x $w $y1 $y2]
        set trunk($net) $x
        m metal5 [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
        foreach yt $ys($net) {
            set h [expr {$width($net) / 2.0}]
            m metal4 [expr {$x - $w / 2.0}] [expr {$yt - $h}] [expr {$x + $w / 2.0}] [expr {$yt + $h}]
            set a [expr {$w / 2.0 - 0.1}]
            set b [expr {$h - 0.1}]
            m via3 [expr {$x - $a}] [expr {$yt - $b}] [expr {$x + $a}] [expr {$yt + $b}]
            m via4 [expr {$x - $a}] [expr {$yt - $b}] [expr {$x + $a}] [expr {$yt + $b}]
            lappend reach($net,$yt) $x
        }
        if {$net in $ports} {
            box values [snap [expr {$x - 0.2}]]um [snap [expr {$y1 + 0.5}]]um [snap [expr {$x + 0.2}]]um [snap [expr {$y1 + 0.9}]]um
            label $net c metal5
            port make
        }
    }

    foreach t $tracks {
        lassign $t net yt
        set h [expr {$width($net) / 2.0}]
        set x1 [expr {[tcl::mathfunc::min {*}$reach($net,$yt)] - 1.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$reach($net,$yt)] + 1.2}]
        m metal3 $x1 [expr {$yt - $h}] $x2 [expr {$yt + $h}]
        if {$net in $ports && ![info exists trunk($net)]} {
            box values [snap [expr {$x1 + 0.1}]]um [snap [expr {$yt - 0.1}]]um [snap [expr {$x1 + 0.5}]]um [snap [expr {$yt + 0.1}]]um
            label $net c metal3
            port make
        }
    }

    # ports that nothing inside uses
    set y [expr {$base(1) - 8}]
    foreach net $ports {
        if {[info exists ys($net)]} continue
        m metal3 2 $y 4 [expr {$y + 0.4}]
        label $net c metal3
        port make
        set y [expr {$y + 1.2}]
    }
}

# build ------------------------------------------------------------------------------------------

set rows {row_res row_n row_p row_caps}
set nrows [llength $rows]
set stubs {}
set top 0
set plan 1
for {set row 0} {$row < $nrows} {incr row} {
    set ext($row,lo) 0; set ext($row,hi) 0; set gaps($row) {}
    [lindex $rows $row]
}
set base(0) 0
channels

set plan 0
set stubs {}
cellname create pelad_core
load pelad_core
for {set row 0} {$row < $nrows} {incr row} {
    set gaps($row) {}
    [lindex $rows $row]
}
load pelad_core
wires

select top cell
puts "pelad_core: [box values] um"
gds write pelad_core.gds
quit -noprompt
