# PAINT PRIMITIVES
snap internal
set grid 0.005

proc g {v} {
    return [format %.3f [expr {round($v / $::grid) * $::grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# horizontal or vertical wire, ends extended by half the width
proc wire {layer x1 y1 x2 y2 width} {
    set h [expr {$width / 2.0}]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
}

# VIAS
proc v1 {x y} {
    square m1 $x $y 0.32
    square m2 $x $y 0.32
    square via1 $x $y 0.26
}
proc v2 {x y} {
    square m2 $x $y 0.37
    square m3 $x $y 0.33
    square via2 $x $y 0.28
}
proc v3 {x y} {
    square m3 $x $y 0.50
    square m4 $x $y 0.50
    square via3 $x $y 0.32
}
proc v4 {x y} {
    square m4 $x $y 1.30
    square m5 $x $y 1.60
    square via4 $x $y 1.18
}

# WIRES
proc m2 {x1 y1 x2 y2} {wire m2 $x1 $y1 $x2 $y2 0.30}
proc m3 {x1 y1 x2 y2} {wire m3 $x1 $y1 $x2 $y2 0.33}
proc m1 {x1 y1 x2 y2} {wire m1 $x1 $y1 $x2 $y2 0.23}
proc m4 {x1 y1 x2 y2 {width 0.6}} {wire m4 $x1 $y1 $x2 $y2 $width}

# DEVICES
# Every MOS is drawn without a guard ring, gate contact on top only, centred on x y.
# Even strips (leftmost first) are terminal a, odd strips terminal b.
array set kit {
    nl sky130_fd_pr__nfet_01v8_lvt
    n  sky130_fd_pr__nfet_01v8
    pl sky130_fd_pr__pfet_01v8_lvt
    p  sky130_fd_pr__pfet_01v8
}

# generated device with its origin on x y, one cell for all equal parameters
proc device {name gen params x y} {
    global made
    set key "$gen $params"
    if {![info exists made($key)]} {
        box 0 0 0 0
        magic::gencell sky130::$gen $name {*}$params
        select cell $name
        set made($key) [instance list celldef]
        delete
    }
    box [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $made($key) child 0 0 parent [expr {round($x / $::grid)}] [expr {round($y / $::grid)}]
    identify $name
    select clear
}

proc mos {name kind w l nf x y} {
    global kit D
    # the generator centres the cell on its extent, gate contact included
    set gtp [expr {[string index $kind 0] eq "p" ? 0.32 : 0.275}]
    set yo [expr {$y + ($gtp + 0.035) / 2.0}]
    device $name $kit($kind) [list w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 \
        full_metal 1 viasrc 100 viadrn 100 viagate 100] $x $yo
    set he [expr {$nf > 1 && $l < 0.185 ? 0.0925 : $l / 2.0}]
    set pitch [expr {2 * $he + 0.29}]
    set D($name) [dict create x $x y $y w $w l $l nf $nf pitch $pitch \
        yg [expr {$y + $w / 2.0 + $gtp}]]
    # tie the gates
    set yg [dict get $D($name) yg]
    set x0 [expr {$x - ($nf - 1) * $pitch / 2.0}]
    set x1 [expr {$x + ($nf - 1) * $pitch / 2.0}]
    if {$nf > 1} {
        rect m1 [expr {$x0 - 0.145}] [expr {$yg - 0.115}] [expr {$x1 + 0.145}] [expr {$yg + 0.115}]
    }
    # strap the strips on m2
    if {$nf > 1} {
        set ya [expr {$y + $w / 4.0}]
        set yb [expr {$y - $w / 4.0}]
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [strip $name $k]
            v1 $xs [expr {$k % 2 ? $yb : $ya}]
        }
        wire m2 [strip $name 0] $ya [strip $name [expr {$nf - $nf % 2}]] $ya 0.37
        wire m2 [strip $name 1] $yb [strip $name [expr {$nf - 1 + $nf % 2}]] $yb 0.37
        dict set D($name) ya $ya
        dict set D($name) yb $yb
    } else {
        dict set D($name) ya $y
        dict set D($name) yb $y
    }
}

# x of strip k
proc strip {name k} {
    global D
    set d $D($name)
    return [expr {[dict get $d x] + ($k - [dict get $d nf] / 2.0) * [dict get $d pitch]}]
}

# terminal t (a, b or g) as an m2 point, jogged out on m1 for a single finger
proc pin {name t {dx 0}} {
    global D
    set d $D($name)
    set x [dict get $d x]
    set nf [dict get $d nf]
    set p [dict get $d pitch]
    switch $t {
        g {
            set yg [expr {[dict get $d yg] + 0.1}]
            set xg [expr {$x + $dx}]
            set xl [expr {$x - ($nf - 1) * $p / 2.0}]
            set xr [expr {$x + ($nf - 1) * $p / 2.0}]
            if {$xg < $xl} {set xg $xl}
            if {$xg > $xr} {set xg $xr}
            rect m1 [expr {$xg - 0.145}] [expr {$yg - 0.2}] [expr {$xg + 0.145}] $yg
            v1 $xg $yg
            return [list $xg $yg]
        }
        a - b {
            set y [dict get $d y$t]
            if {$nf == 1} {
                set xs [expr {$t eq "a" ? $x - $p / 2.0 : $x + $p / 2.0}]
                set xp [expr {$t eq "a" ? $xs - 0.45 : $xs + 0.45}]
                m1 $xs $y $xp $y
                v1 $xp $y
                return [list $xp $y]
            }
            return [list [expr {$x + $dx}] $y]
        }
    }
}

# supply strips of terminal t run down (or up) on m1 to the rail at yr
proc tie {name t yr} {
    global D
    set d $D($name)
    set nf [dict get $d nf]
    for {set k [expr {$t eq "a" ? 0 : 1}]} {$k <= $nf} {incr k 2} {
        set xs [strip $name $k]
        rect m1 [expr {$xs - 0.115}] [dict get $d y] [expr {$xs + 0.115}] $yr
    }
}

# dummy finger with drain, source and gate on the rail at yr
proc dummy {name kind w l x yr} {
    mos $name $kind $w $l 1 $x [expr {$yr + 0.6 + $w / 2.0}]
    tie $name a $yr
    tie $name b $yr
    lassign [pin $name g] xg yg
    v2 $xg $yg
    m3 $xg $yg $xg $yr
    v2 $xg $yr
    v1 $xg $yr
}

# m3 lane from an m2 point to an m2 track at yt
proc lane {pt yt} {
    lassign $pt x y
    v2 $x $y
    m3 $x $y $x $yt
    v2 $x $yt
}

# ROWS
# tap strip with its m1 rail, centred on yr
proc rail {kind x1 x2 yr} {
    set tap [expr {$kind eq "n" ? "psc" : "nsc"}]
    set sub [expr {$kind eq "n" ? "psd" : "nsd"}]
    rect $sub [expr {$x1 + 0.3}] [expr {$yr - 0.25}] [expr {$x2 - 0.3}] [expr {$yr + 0.25}]
    rect $tap [expr {$x1 + 0.4}] [expr {$yr - 0.085}] [expr {$x2 - 0.4}] [expr {$yr + 0.085}]
    rect li $x1 [expr {$yr - 0.085}] $x2 [expr {$yr + 0.085}]
    rect mcon [expr {$x1 + 0.4}] [expr {$yr - 0.085}] [expr {$x2 - 0.4}] [expr {$yr + 0.085}]
    rect m1 $x1 [expr {$yr - 0.2}] $x2 [expr {$yr + 0.2}]
}

# port label on metal already drawn at x y
proc port {text layer x y} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    label $text c $layer
}

# m2 track from x1 to x2 at y
proc track {y x1 x2} {wire m2 $x1 $y $x2 $y 0.37}

# CHANNELS
# A channel is a stack of m2 tracks at 0.7 um pitch, one for each net, reached by m3 lanes.
proc chan {name y0 nets} {
    global ch
    set ch($name) [dict create y0 $y0 nets $nets reach {}]
}
proc ty {name net} {
    global ch
    set i [lsearch -exact [dict get $ch($name) nets] $net]
    if {$i < 0} {error "no track $net in channel $name"}
    return [expr {[dict get $ch($name) y0] + 0.7 * $i}]
}
# x that the track of net must reach
proc reach {name net x} {
    global ch
    set reached [dict get $ch($name) reach]
    set xs [expr {[dict exists $reached $net] ? [dict get $reached $net] : {}}]
    dict set ch($name) reach $net [concat $xs $x]
}
# lane from an m2 point to the track of net
proc rise {name net pt} {
    lane $pt [ty $name $net]
    reach $name $net [lindex $pt 0]
}
# device terminal to its track
proc to {name net dev t {dx 0}} {rise $name $net [pin $dev $t $dx]}
# vertical m3 spine at x through the tracks of net in the given channels
proc spine {net x names {y1 {}} {y2 {}}} {
    set ys {}
    foreach name $names {
        set y [ty $name $net]
        v2 $x $y
        reach $name $net $x
        lappend ys $y
    }
    if {$y1 ne {}} {lappend ys $y1}
    if {$y2 ne {}} {lappend ys $y2}
    m3 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
}
# draw each track from its first to its last lane
proc finish {name} {
    global ch
    dict for {net xs} [dict get $ch($name) reach] {
        track [ty $name $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
}

# UNIT COLUMN
# One column of the switch row: the select driver and the input and reference switches of one
# unit pair. It is drawn once and placed seven times, so every unit sees the same parasitics.
set pitch 24.0
load int1_unit -force
snap internal

# driver NMOS row on the vss rail at y = 0
set xs {}
for {set i 0} {$i < 10} {incr i} {lappend xs [expr {1.0 + 2.0 * $i}]}
lassign $xs x0 x1 x2 x3 x4 x5 x6 x7 x8 x9
foreach {dev w x} [list nb0 0.42 $x0 nb1 0.42 $x1 n1a 0.84 $x2 n1b 0.84 $x3 n2a 0.84 $x4 \
        n2b 0.84 $x5 n3a 0.42 $x6 n3b 0.42 $x7 n4a 0.42 $x8 n4b 0.42 $x9] {
    mos $dev n $w 0.15 1 $x [expr {0.6 + $w / 2.0}]
}
rail n 0 $pitch 0
foreach {dev t} {nb0 a nb1 a n1b b n2b b n3a b n3b a n4a b n4b a} {tie $dev $t 0}

# driver PMOS row on the vdd rail
set yp 9.1
foreach {dev w x} [list pb0 0.84 $x0 pb1 0.84 $x1 p1a 0.84 $x2 p1b 0.84 $x3 p2a 0.84 $x4 \
        p2b 0.84 $x5 p3a 1.68 $x6 p3b 1.68 $x7 p4a 1.68 $x8 p4b 1.68 $x9] {
    mos $dev p $w 0.15 1 $x [expr {$yp + 0.6 + $w / 2.0}]
}
rail p 0 $pitch $yp
foreach {dev t} {pb0 a pb1 a p1a b p1b a p2a b p2b a p3a a p4a a} {tie $dev $t $yp}
rect nwell 0 [expr {$yp - 0.6}] $pitch 12.4

# series nodes
foreach {left right} {n1a n1b n2a n2b p3a p3b p4a p4b} {
    lassign [pin $left b] xleft yleft
    lassign [pin $right a] xright yright
    m2 $xleft $yleft $xright $yright
}

# driver channel
chan u0 2.6 {p2 p2b sel selb selt gpp gpn gnp gnn}
foreach {net dev t} {
    sel nb0 g   sel pb0 g
    selb nb0 b  selb pb0 b  selb nb1 g  selb pb1 g  selb n2b g  selb p2b g  selb n4b g  selb p4b g
    selt nb1 b  selt pb1 b  selt n1b g  selt p1b g  selt n3b g  selt p3b g
    p2 n1a g  p2 n2a g  p2 p1a g  p2 p2a g
    p2b n3a g  p2b n4a g  p2b p3a g  p2b p4a g
    gpp n1a a  gpp p1a a  gpp p1b b
    gpn n2a a  gpn p2a a  gpn p2b b
    gnp n3a a  gnp n3b b  gnp p3b b
    gnn n4a a  gnn n4b b  gnn p4b b
} {to u0 $net $dev $t}

# the select input enters from below on the free lane beside nb0
set xsel [expr {$x0 - 0.67}]
spine sel $xsel {u0} -0.5

# switch PMOS row
set ys 15.3
mos pip_p pl 8 0.35 1 2.0 [expr {$ys + 4.6}]
mos php_p p 4 0.15 1 4.2 [expr {$ys + 2.6}]
mos php_n p 4 0.15 1 19.8 [expr {$ys + 2.6}]
mos pip_n pl 8 0.35 1 22.0 [expr {$ys + 4.6}]
rail p 0 $pitch $ys
rect nwell 0 [expr {$ys - 0.6}] $pitch 24.7

# switch NMOS row
set yt 32.4
mos nip_p nl 4 0.15 1 2.0 [expr {$yt + 2.6}]
mos nlp_p n 2 0.15 1 4.2 [expr {$yt + 1.6}]
mos nlp_n n 2 0.15 1 19.8 [expr {$yt + 1.6}]
mos nip_n nl 4 0.15 1 22.0 [expr {$yt + 2.6}]
rail n 0 $pitch $yt

# plate nodes of neighbouring switches
foreach {left right} {pip_p php_p php_n pip_n nip_p nlp_p nlp_n nip_n} {
    lassign [pin $left b] xleft yleft
    lassign [pin $right a] xright yright
    m2 $xleft $yleft $xright $yleft
    m2 $xright $yleft $xright $yright
}

# reference PMOS gates, from the driver outputs below
chan u1 12.9 {gpp gpn}
rise u1 gpp [pin p1b b]
rise u1 gpn [pin p2b b]
to u1 gpp php_p g
to u1 gpn php_n g

# switch channel
chan u2 25.2 {inp inn p1b vrefp bp bn gnp gnn p1 vrefn}
foreach {net dev t} {
    inp pip_p a  inp nip_p a  bp pip_p b  bp nip_p b  p1b pip_p g  p1 nip_p g
    vrefp php_p b  vrefn nlp_p b  gnp nlp_p g
    inn pip_n b  inn nip_n b  bn pip_n a  bn nip_n a  p1b pip_n g  p1 nip_n g
    vrefp php_n a  vrefn nlp_n a  gnn nlp_n g
} {to u2 $net $dev $t}

# NMOS reference gates come straight up from the driver
rise u2 gnp [pin p3b b]
spine gnn [lindex [pin n4a a] 0] {u0 u2}

# global tracks run the full width, so the columns join by abutment
foreach {name net} {u0 p2 u0 p2b u2 inp u2 inn u2 p1 u2 p1b u2 vrefp u2 vrefn} {
    reach $name $net 0
    reach $name $net $pitch
}

# plates leave upwards
set ytop 38.4
set xbp 6.5
set xbn 18.3
spine bp $xbp {u2} {} $ytop
spine bn $xbn {u2} {} $ytop
foreach name {u0 u1 u2} {finish $name}

# TOP CELL
load int1 -force
snap internal

# OTA AND REPLICA
# Rows from the bottom: NMOS tails, NMOS pairs, NMOS cascodes, then in one n-well PMOS
# cascodes, PMOS pairs and PMOS tails. The replica R stands in the middle of each row, the
# pairs are two-finger units A B B A R A B B A and the cascodes four-finger units A B R B A,
# so both halves share the replica's centre. Every row of OTA units ends in a rail dummy.
set ox 100.0
proc ox {dx} {expr {$::ox + $dx}}
set yr(mnt) 0.0
set yr(mn1) 7.7
set yr(mn2) 16.45
set yr(mp2) 24.95
set yr(mp1) 55.65
set yr(mpt) 78.9
proc yc {row w} {expr {$::yr($row) + 0.6 + $w / 2.0}}

# nmos tails
mos mnt_l nl 1.2 1 7 [ox -6.145] [yc mnt 1.2]
mos mnt_r nl 1.2 1 7 [ox 6.145] [yc mnt 1.2]
mos mntr nl 1.2 1 1 [ox 0] [yc mnt 1.2]
mos mncp n 1.5 1 1 [ox 16.6] [yc mnt 1.5]
mos mndb n 1.5 1 1 [ox 19.2] [yc mnt 1.5]
dummy dmnt_l nl 1.2 1 [ox -12.09] $yr(mnt)
dummy dmnt_r nl 1.2 1 [ox 12.09] $yr(mnt)
rail n [ox -25.8] [ox 25.8] $yr(mnt)
tie mnt_l b $yr(mnt)
tie mnt_r b $yr(mnt)
tie mntr b $yr(mnt)
tie mncp b $yr(mnt)
tie mndb b $yr(mnt)

# nmos pairs
set pairs {l0 -19.95 a l1 -14.8 b l2 -9.65 b l3 -4.5 a r3 4.5 a r2 9.65 b r1 14.8 b r0 19.95 a}
foreach {tag dx half} $pairs {
    mos mn1${half}_$tag nl 2.55 2 2 [ox $dx] [yc mn1 2.55]
}
mos mn1r nl 2.125 2 1 [ox 0] [yc mn1 2.125]
dummy dmn1_l nl 2.55 2 [ox -23.975] $yr(mn1)
dummy dmn1_r nl 2.55 2 [ox 23.975] $yr(mn1)
rail n [ox -25.8] [ox 25.8] $yr(mn1)

# nmos cascodes
mos mn2a_l nl 3 0.5 4 [ox -6.85] [yc mn2 3]
mos mn2b_l nl 3 0.5 4 [ox -3.0] [yc mn2 3]
mos mn2r nl 2.5 0.5 1 [ox 0] [yc mn2 2.5]
mos mn2b_r nl 3 0.5 4 [ox 3.0] [yc mn2 3]
mos mn2a_r nl 3 0.5 4 [ox 6.85] [yc mn2 3]
mos mncd nl 0.42 0.5 1 [ox 13.5] [yc mn2 0.42]
dummy dmn2_l nl 3 0.5 [ox -9.6] $yr(mn2)
dummy dmn2_r nl 3 0.5 [ox 9.6] $yr(mn2)
rail n [ox -25.8] [ox 25.8] $yr(mn2)

# pmos cascodes
mos mp2a_l pl 25.2 1 4 [ox -10.05] [yc mp2 25.2]
mos mp2b_l pl 25.2 1 4 [ox -4.2] [yc mp2 25.2]
mos mp2r pl 21 1 1 [ox 0] [yc mp2 21]
mos mp2b_r pl 25.2 1 4 [ox 4.2] [yc mp2 25.2]
mos mp2a_r pl 25.2 1 4 [ox 10.05] [yc mp2 25.2]
mos mpcd pl 5.88 1 1 [ox 16.8] [yc mp2 5.88]
dummy dmp2_l pl 25.2 1 [ox -13.965] $yr(mp2)
dummy dmp2_r pl 25.2 1 [ox 13.965] $yr(mp2)
rail p [ox -29.5] [ox 28.8] $yr(mp2)
# The cascode diffusion is too tall for the rail alone to keep it within 15 um of a tap
# (LU.3), so a second tap runs over its gate contacts.
set ytap 51.75
rail p [ox -29.5] [ox 28.8] $ytap

# pmos pairs
foreach {tag dx half} $pairs {
    mos mp1${half}_$tag pl 17.7 2 2 [ox $dx] [yc mp1 17.7]
}
mos mp1r pl 14.75 2 1 [ox 0] [yc mp1 14.75]
dummy dmp1_l pl 17.7 2 [ox -23.975] $yr(mp1)
dummy dmp1_r pl 17.7 2 [ox 23.975] $yr(mp1)
rail p [ox -29.5] [ox 28.8] $yr(mp1)

# pmos tails with the bias mirror units
mos mpt_l p 8 1 15 [ox -11.655] [yc mpt 8]
mos mptr p 8 1 2 [ox 0] [yc mpt 8]
mos mpt_r p 8 1 15 [ox 11.655] [yc mpt 8]
mos mpb p 8 1 1 [ox -24.875] [yc mpt 8]
mos mpo p 8 1 1 [ox -27.875] [yc mpt 8]
mos mpcn p 4.46 1 1 [ox 24.775] [yc mpt 4.46]
mos mpcm p 3.5 1 1 [ox 27.575] [yc mpt 3.5]
dummy dmpt_l p 8 1 [ox -22.575] $yr(mpt)
dummy dmpt_r p 8 1 [ox 22.575] $yr(mpt)
rail p [ox -29.5] [ox 28.8] $yr(mpt)
foreach d {mpt_l mptr mpt_r} {tie $d b $yr(mpt)}
foreach d {mpb mpo mpcn mpcm} {tie $d b $yr(mpt)}
rect nwell [ox -30.1] [expr {$yr(mp2) - 0.6}] [ox 29.3] [expr {$yr(mpt) + 9.5}]

# p-tap guard ring round the NMOS rows, closed by the tail rail at the bottom
set yring 21.35
foreach xr [list [ox -26.6] [ox 26.6]] {
    rect psd [expr {$xr - 0.25}] $yr(mnt) [expr {$xr + 0.25}] $yring
    rect psc [expr {$xr - 0.085}] 0.4 [expr {$xr + 0.085}] [expr {$yring - 0.4}]
    rect li [expr {$xr - 0.085}] $yr(mnt) [expr {$xr + 0.085}] $yring
    rect mcon [expr {$xr - 0.085}] 0.4 [expr {$xr + 0.085}] [expr {$yring - 0.4}]
    rect m1 [expr {$xr - 0.2}] $yr(mnt) [expr {$xr + 0.2}] $yring
}
rail n [ox -26.85] [ox 26.85] $yring

# The NMOS row rails run out to the strips in p+, li and m1, so the ring reaches vss through
# metal and not only through the p-well.
foreach row {mnt mn1 mn2} {
    set y $yr($row)
    foreach {xa xb} [list [ox -26.85] [ox -25.5] [ox 25.5] [ox 26.85]] {
        rect psd $xa [expr {$y - 0.25}] $xb [expr {$y + 0.25}]
        rect li $xa [expr {$y - 0.085}] $xb [expr {$y + 0.085}]
        rect m1 $xa [expr {$y - 0.2}] $xb [expr {$y + 0.2}]
    }
}

# OTA channels
chan ct 3.3 {sn snr vcmfb vtail vcasp vbn}
chan c1 12.05 {sump sumn vcmi dnr dna dnb}
chan cc 21.25 {vcasn x1p x1n vcmi qn}
chan cd 51.95 {vcasp dpa dpb dpr qp}
chan ce 75.2 {sump sumn vcmi sp spr}
chan cf 88.7 {vbp ibias iota2 vcasn vbn}

# four-finger units: a at the outer strip, gate outside and b inside the centre
proc unit4 {dev p ca na cb nb cg ng} {
    set s [expr {[string index $dev end] eq "l" ? 1 : -1}]
    to $ca $na $dev a [expr {-2 * $p * $s}]
    to $cb $nb $dev b [expr {$p * $s}]
    to $cg $ng $dev g [expr {-0.5 * $p * $s}]
}

to ct sn mnt_l a 0.645
to ct sn mnt_r a 0.645
to ct vcmfb mnt_l g -0.645
to ct vcmfb mnt_r g -0.645
to ct snr mntr a
to ct vtail mntr g
to ct vcasp mncp a
to ct vbn mncp g
to ct vbn mndb a
to ct vbn mndb g

# two-finger units: a at the outer strip, b on the middle strip, gate inside
proc unit2 {dev ca na cb nb cg ng} {
    set s [expr {[string match *_l* $dev] ? 1 : -1}]
    to $ca $na $dev a [expr {-2.29 * $s}]
    to $cb $nb $dev b 0
    to $cg $ng $dev g [expr {1.145 * $s}]
}
foreach {tag dx half} $pairs {
    unit2 mn1${half}_$tag c1 dn$half ct sn c1 [expr {$half eq "a" ? "sump" : "sumn"}]
}
to c1 dnr mn1r a
to ct snr mn1r b
to c1 vcmi mn1r g

foreach {d na nb} {mn2a_l x1p dna mn2b_l x1n dnb mn2b_r x1n dnb mn2a_r x1p dna} {
    unit4 $d 0.79 cc $na c1 $nb cc vcasn
}
to cc vcmi mn2r a
to c1 dnr mn2r b
to cc vcasn mn2r g
to cc vcasn mncd a
to cc qn mncd b
to cc vcasn mncd g

foreach {d na nb} {mp2a_l x1p dpa mp2b_l x1n dpb mp2b_r x1n dpb mp2a_r x1p dpa} {
    unit4 $d 1.29 cc $na cd $nb cd vcasp
}
to cc vcmi mp2r a
to cd dpr mp2r b
to cd vcasp mp2r g
to cd vcasp mpcd a
to cd qp mpcd b
to cd vcasp mpcd g

foreach {tag dx half} $pairs {
    unit2 mp1${half}_$tag cd dp$half ce sp ce [expr {$half eq "a" ? "sump" : "sumn"}]
}
to cd dpr mp1r a
to ce spr mp1r b
to ce vcmi mp1r g

to ce sp mpt_l a -3.145
to ce sp mpt_l a 7.155
to ce sp mpt_r a -7.155
to ce sp mpt_r a 3.145
to cf vbp mpt_l g 0
to cf vbp mpt_r g 0
to ce spr mptr a -1.29
to cf vbp mptr g
foreach {d n} {mpb ibias mpo iota2 mpcn vcasn mpcm vbn} {
    to cf $n $d a
    to cf vbp $d g
}

# BOTTOM CHANNEL
# Clock phases, vcmi and the CMFB nets under the OTA, with the clock ports at its left end
chan cb -11.0 {rst rstb p1e p1eb p2e p2eb vcmi vtail vcmo vcmfb p1 p1b p2 p2b}

# P-SIDE TOP-PLATE AND RESET SWITCHES
set yl(n) 2.0
set yl(p) 18.7
mos xnrp nl 4 0.15 1 44.0 [expr {$yl(n) + 2.6}]
mos xnsp0 nl 10 0.15 1 46.5 [expr {$yl(n) + 5.6}]
mos xnsp1 nl 10 0.15 1 49.0 [expr {$yl(n) + 5.6}]
mos xnzp nl 1 0.15 1 51.5 [expr {$yl(n) + 1.1}]
rail n 41.0 54.0 $yl(n)
mos xprp pl 8 0.35 1 44.0 [expr {$yl(p) + 4.6}]
mos xpsp pl 10 0.35 4 48.0 [expr {$yl(p) + 5.6}]
mos xpzp pl 2 0.35 1 51.6 [expr {$yl(p) + 1.6}]
rail p 41.0 54.0 $yl(p)
rect nwell 40.4 [expr {$yl(p) - 0.6}] 54.6 30.4
chan lm 14.05 {tpp sump vcmi x1p p1e p2e rst}
chan lt 30.6 {p1eb p2eb rstb}
foreach {dev na nb ng} {xnrp tpp vcmi p1e xnsp0 tpp sump p2e xnsp1 tpp sump p2e xnzp x1p sump rst} {
    to lm $na $dev a
    to lm $nb $dev b
    to lm $ng $dev g
}
foreach {dev na nb ng} {xprp tpp vcmi p1eb xpzp x1p sump rstb} {
    to lm $na $dev a
    to lm $nb $dev b
    to lt $ng $dev g
}
to lm tpp xpsp a 0.33
to lm sump xpsp b -0.64
to lt p2eb xpsp g -0.96

# clock spines down to the bottom channel, vcmi along it
set x 39.6
foreach net {rst p1e p2e vcmi} {
    spine $net $x [list lm cb]
    set x [expr {$x - 0.7}]
}
foreach net {rstb p1eb p2eb} {
    spine $net $x [list lt cb]
    set x [expr {$x - 0.7}]
}

# N-SIDE TOP-PLATE AND RESET SWITCHES
mos xnrn nl 4 0.15 1 156.0 [expr {$yl(n) + 2.6}]
mos xnsn0 nl 10 0.15 1 153.5 [expr {$yl(n) + 5.6}]
mos xnsn1 nl 10 0.15 1 151.0 [expr {$yl(n) + 5.6}]
mos xnzn nl 1 0.15 1 148.5 [expr {$yl(n) + 1.1}]
rail n 146.0 159.0 $yl(n)
mos xprn pl 8 0.35 1 156.0 [expr {$yl(p) + 4.6}]
mos xpsn pl 10 0.35 4 152.0 [expr {$yl(p) + 5.6}]
mos xpzn pl 2 0.35 1 148.4 [expr {$yl(p) + 1.6}]
rail p 146.0 159.0 $yl(p)
rect nwell 145.4 [expr {$yl(p) - 0.6}] 159.6 30.4
chan rm 14.05 {tpn sumn vcmi x1n p1e p2e rst}
chan rt 30.6 {p1eb p2eb rstb}
foreach {dev na nb ng} {xnzn x1n sumn rst xnsn1 tpn sumn p2e xnsn0 tpn sumn p2e xnrn tpn vcmi p1e} {
    to rm $na $dev a
    to rm $nb $dev b
    to rm $ng $dev g
}
foreach {dev na nb ng} {xpzn x1n sumn rstb xprn tpn vcmi p1eb} {
    to rm $na $dev a
    to rm $nb $dev b
    to rt $ng $dev g
}
to rm tpn xpsn a 0.83
to rm sumn xpsn b -0.33
to rt p2eb xpsn g -0.96
set x 160.4
foreach net {rst p1e p2e} {
    spine $net $x [list rm cb]
    set x [expr {$x + 0.7}]
}
foreach net {rstb p1eb p2eb} {
    spine $net $x [list rt cb]
    set x [expr {$x + 0.7}]
}

# CMFB SWITCHES
# One group for each capacitor node, with two NMOS under two PMOS and a free lane for the
# capacitor.
set yk(n) 2.0
set yk(p) 12.7
chan km 4.8 {tp bp tn bn vcmo vtail x1p x1n vcmfb p1 p2}
chan kt 16.5 {p1b p2b}
set groups {tp {vcmo x1p} bp {vtail vcmfb} tn {vcmo x1n} bn {vtail vcmfb}}
set xg 167.0
foreach {node far} $groups {
    foreach phase {1 2} other $far {
        set xd [expr {$xg + ($phase - 1) * 2.2}]
        mos n$phase$node nl 1 0.15 1 $xd [expr {$yk(n) + 1.1}]
        mos p$phase$node pl 2 0.35 1 $xd [expr {$yk(p) + 1.6}]
        foreach dev [list n$phase$node p$phase$node] {
            to km $node $dev a
            to km $other $dev b
        }
        to km p$phase n$phase$node g
        to kt p${phase}b p$phase$node g
    }
    set lane($node) [expr {$xg + 3.9}]
    set xg [expr {$xg + 6.0}]
}
rail n 165.5 193.0 $yk(n)
rail p 165.5 193.0 $yk(p)
rect nwell 164.9 [expr {$yk(p) - 0.6}] 193.6 16.0

# CMFB CAPACITORS
# Each refresh capacitor straddles the lanes of its two plates, and the sensing pair sits to
# the right.
proc mim {name side x y} {
    device $name sky130_fd_pr__cap_mim_m3_1 [list w $side l $side] $x $y
}
set ycap 26.5
mim crp 6.92 [expr {$lane(tp) + 3.0}] $ycap
mim crn 6.92 [expr {$lane(tn) + 3.0}] $ycap
mim ccp 9.85 199.0 $ycap
mim ccn 9.85 212.0 $ycap
foreach {top bottom} {tp bp tn bn} {
    set xb $lane($bottom)
    set xt $lane($top)
    # bottom plate straight down on m3
    m3 $xb [expr {$ycap - 3.0}] $xb [ty km $bottom]
    v2 $xb [ty km $bottom]
    reach km $bottom $xb
    # top plate leaves downwards on m4, then down its own lane
    set yv [expr {$ycap - 3.66 - 1.6}]
    m4 $xt [expr {$ycap - 2.0}] $xt $yv 0.4
    v3 $xt $yv
    m3 $xt $yv $xt [ty km $top]
    v2 $xt [ty km $top]
    reach km $top $xt
}
foreach {x} {195.0 208.0} {
    m3 $x [expr {$ycap - 4.0}] $x [ty km vcmfb]
    v2 $x [ty km vcmfb]
    reach km vcmfb $x
}

# BIAS RESISTORS
# Each resistor is a row of equal bars in series, joined at alternate ends. Both ends of every
# resistor land in a row band of the OTA, where no track runs, and reach their spine on m2.
proc bars {name n l x y} {
    device $name sky130_fd_pr__res_high_po_0p35 [list l $l nx $n guard 0] $x $y
    set xs {}
    for {set i 0} {$i < $n} {incr i} {lappend xs [expr {$x + ($i - ($n - 1) / 2.0) * 0.83}]}
    set yh [expr {$l / 2.0 + 1.0}]
    for {set i 0} {$i < $n - 1} {incr i} {
        set yj [expr {$i % 2 ? $y - $yh : $y + $yh}]
        set xl [expr {[lindex $xs $i] - 0.125}]
        set xr [expr {[lindex $xs [expr {$i + 1}]] + 0.125}]
        rect m1 $xl [expr {$yj - 1.0}] $xr [expr {$yj + 1.0}]
    }
    return $xs
}
proc bias {xs i y xspine} {
    set x [lindex $xs $i]
    v1 $x $y
    v2 $xspine $y
    m2 $x $y $xspine $y
}
set x 148.0
set rb [bars rb 3 36 $x 62.0]
bias $rb 0 43.0 138.6
bias $rb 2 81.0 137.9
set x [expr {$x + 0.83 + 1.5 + 0.83 * 1.5}]
set rt [bars rt 2 27 [expr {$x + 0.415}] 59.85]
bias $rt 0 45.0 130.2
bias $rt 1 45.7 132.3
set x [expr {$x + 0.83 + 1.5 + 0.83 * 7}]
set rwp [bars rwp 15 31 $x 62.9]
bias $rwp 0 46.4 133.7
bias $rwp 14 79.4 140.0
set x [expr {$x + 0.83 * 7 + 1.5 + 0.83 * 6}]
set rwn [bars rwn 12 33 [expr {$x - 0.415}] 64.95]
bias $rwn 0 47.1 140.0
bias $rwn 11 47.8 134.4
set x [expr {$x + 0.83 * 6 + 1.5 + 0.83 * 3}]
set rcn [bars rcn 6 27 [expr {$x - 0.415}] 63.35]
bias $rcn 0 48.5 137.2
bias $rcn 5 49.2 135.8
set x [expr {$x + 0.83 * 3 + 1.5 + 0.83 * 3}]
set rcp [bars rcp 6 27 [expr {$x - 0.415}] 64.75]
bias $rcp 0 49.9 135.1
bias $rcp 5 50.6 136.5

# DECOUPLING
set yd -26.0
mos dcmi n 10 10 1 110.0 [expr {$yd + 5.6}]
mos dcmo n 10 10 1 122.0 [expr {$yd + 5.6}]
mos dtail n 6 10 1 133.0 [expr {$yd + 3.6}]
rail n 104.0 139.5 $yd
foreach {dev net} {dcmi vcmi dcmo vcmo dtail vtail} {
    tie $dev a $yd
    tie $dev b $yd
    to cb $net $dev g
}

# OTA SPINES
# sump, vcasp, vbn and x1p run left of the OTA, the other nets that leave it to the right
spine sump [ox -31.0] {c1 ce lm} {} 95.0
spine vcasp [ox -31.7] {ct cd}
spine vbn [ox -32.4] {ct cf}
spine x1p [ox -33.1] {cc lm} {} 33.5
spine sumn [ox 29.5] {c1 ce rm} {} 93.0
spine vcmi [ox 30.2] {c1 cc ce cb rm} 45.0
spine vcasn [ox 30.9] {cc cf}
spine x1n [ox 31.6] {cc rm} {} 36.0
spine vtail [ox 32.3] {ct cb} {} 45.7
spine vcmfb [ox 33.0] {ct cb}
spine dpr [ox 33.7] {cd} 46.4
spine dnr [ox 34.4] {c1} 47.8
spine spr [ox 35.1] {ce} 49.9
spine snr [ox 35.8] {ct} 49.2
spine qp [ox 36.5] {cd} 50.6
spine qn [ox 37.2] {cc} 48.5
spine vbp [ox 37.9] {cf} 81.0
spine ibias [ox 38.6] {cf} 43.0 85.0
spine iota2 [ox 39.3] {cf} {} 85.0
spine vcmo [ox 40.0] {cb} 79.4

# CMFB SPINES
set x 219.0
foreach {net names} {
    vcmo {km cb}  vtail {km cb}  p1 {km cb}  p2 {km cb}  p1b {kt cb}  p2b {kt cb}  vcmfb {km cb}
} {
    spine $net $x $names
    set x [expr {$x + 0.7}]
}

# SWITCH ROW
# Columns 0 to 3 left of the summing-node channel, 4 to 6 right of it
set ytile 100.0
set tiles {0 24 48 72 108 132 156}
foreach k {0 1 2 3 4 5 6} xt $tiles {
    box [g $xt]um [g $ytile]um [g $xt]um [g $ytile]um
    getcell int1_unit child 0 0 parent [expr {round($xt / $grid)}] [expr {round($ytile / $grid)}]
    identify unit$k
    select clear
}
set rails {0 9.1 15.3 32.4}
set globals [list [ty u0 p2] [ty u0 p2b]]
foreach net {inp inn p1b vrefp p1 vrefn} {lappend globals [ty u2 $net]}
foreach y $rails {m1 96.0 [expr {$ytile + $y}] 108.0 [expr {$ytile + $y}]}
foreach y $globals {track [expr {$ytile + $y}] 96.0 108.0}

# clocks from the bottom channel up the left side to the switch row
set x -8.0
foreach net {p1 p1b p2 p2b} {
    set yt [expr {$ytile + [ty [expr {$net in {p2 p2b} ? "u0" : "u2"}] $net]}]
    spine $net $x {cb} $yt
    v2 $x $yt
    track $yt $x 0.5
    set x [expr {$x - 0.7}]
}
foreach net {inp inn vrefp vrefn} {
    set yt [expr {$ytile + [ty u2 $net]}]
    track $yt -1.0 0.5
    port $net m2 -0.8 $yt
}
foreach k {0 1 2 3 4 5 6} xt $tiles {
    set xs [expr {$xt + 0.33}]
    m3 $xs [expr {$ytile - 0.3}] $xs [expr {$ytile - 0.1}]
    port sel$k m3 $xs [expr {$ytile - 0.3}]
}

# CAPACITOR ARRAY
# Rows 0 to 3 run from the top between the dummy rows, and each column holds Sp, Sn, Fp
# and Fn once.
set colx {12 36 60 84 120 144 168}
set ybot 156.7
set rowpitch 19.0
proc rowy {r} {expr {$::ybot + (4 - $r) * $::rowpitch}}
set rows {Sp {0 0 3 3 1 1 2} Sn {3 3 0 0 2 2 1} Fp {1 1 1 1 0 3 3} Fn {2 2 2 2 3 0 0}}
set topnet {Sp tpp Sn tpn Fp sump Fn sumn}
set stripe {tpp -6.0 sump -2.0 sumn 2.0 tpn 6.0}
set wire {Sp 9.6 Fp 10.3 Sn 11.0 Fn 11.7}
set bus {tpp 140.7 sump 142.3 sumn 144.8 tpn 146.4}
set xbus {x1p 261.6 x1n 264.5}
foreach {group rowlist} $rows {
    foreach k {0 1 2 3 4 5 6} r $rowlist {
        set X [lindex $colx $k]
        set Y [rowy $r]
        mim c$group$k 16.43 $X $Y
        # top plate up to the via pad of its m5 stripe in the row gap, because contacts of the
        # kit cell may not be overlapped
        set net [dict get $topnet $group]
        set xs [expr {$X + [dict get $stripe $net]}]
        m4 $xs [expr {$Y + 7.9}] $xs [expr {$Y + 9.5}] 0.5
        # bottom plate tab to its wire in the gap
        set xw [expr {$X + [dict get $wire $group]}]
        rect m3 [expr {$X + 9.145}] [expr {$Y - 0.5}] [expr {$X + 11.9}] [expr {$Y + 0.5}]
        v2 $xw $Y
        # Every bottom-plate wire runs the whole height of the gap, so it passes the same top
        # plates whichever row its unit stands in.
        if {$group in {Sp Sn}} {
            # down to the column's switches
            set yj [expr {$group eq "Sp" ? 139.9 : 139.2}]
            set xl [expr {$X - 12.0 + ($group eq "Sp" ? $xbp : $xbn)}]
            m3 $xl [expr {$ytile + $ytop}] $xl $yj
            v2 $xl $yj
            m2 $xl $yj $xw $yj
            m2 $xw $yj $xw [rowy -1]
        } else {
            set yx [dict get $xbus [expr {$group eq "Fp" ? "x1p" : "x1n"}]]
            m2 $xw $Y $xw $yx
            v2 $xw $yx
        }
    }
}
dict for {net yb} $bus {m4 5.0 $yb 181.2 $yb 1.3}

# STRIPES
# Every column carries all four stripes from the gap above row 0 down to the buses, with a via
# pad in every row gap next to a unit. Each unit then sees the same m5 above it and in the gaps
# either side, whichever row it stands in.
foreach X $colx {
    dict for {net dx} $stripe {
        set xs [expr {$X + $dx}]
        set yb [dict get $bus $net]
        v4 $xs $yb
        wire m5 $xs $yb $xs [expr {[rowy 0] + 9.5}] 1.6
        foreach r {0 1 2 3 4} {v4 $xs [expr {[rowy $r] + 9.5}]}
    }
}

# COLUMN GAP SHIELDS
# A vss m4 wire in every column gap stands between each unit's m4 bottom-plate strip and the
# next unit's top plate. Columns 3 and 4 each get their own beside the summing-node channel, so
# every unit has a shield at the same place on either side. The wires land on the m3 links of
# the dummy rows.
foreach xg {0.6 24.6 48.6 72.6 96.6 108.6 132.6 156.6 180.6} {
    wire m4 $xg [rowy 4] $xg [rowy -1] 2.0
    wire m5 $xg [rowy 4] $xg [rowy -1] 2.0
    foreach Y [list [rowy 4] [rowy -1]] {
        v3 [expr {$xg - 0.5}] $Y
        v3 [expr {$xg + 0.5}] $Y
        v4 $xg $Y
    }
}
# vss between the p-side and n-side buses, and under them all, so the gate and reference
# lines at the top of the switch row see no summing-node bus
m4 5.0 143.55 181.2 143.55 0.6
rect m4 5.0 138.2 181.2 139.6
foreach {net yx} $xbus {
    set xend [expr {$net eq "x1p" ? 224.765 : 228.165}]
    rect m3 22.0 [expr {$yx - 0.25}] $xend [expr {$yx + 0.25}]
}

# dummy ring, both plates on vss
set dummies {}
foreach X [concat -12 $colx 192] {lappend dummies [list $X [rowy 4]] [list $X [rowy -1]]}
foreach r {0 1 2 3} {lappend dummies [list -12 [rowy $r]] [list 192 [rowy $r]]}
set i 0
foreach d $dummies {
    lassign $d X Y
    mim dummy$i 16.43 $X $Y
    # plates tied at mid-height, clear of the stripes' via pads and the buses
    rect m4 [expr {$X + 7.0}] [expr {$Y - 0.55}] [expr {$X + 9.0}] [expr {$Y + 0.55}]
    incr i
}
set xs [concat -12 $colx 192]
for {set i 0} {$i < 8} {incr i} {
    set xa [lindex $xs $i]
    set xb [lindex $xs [expr {$i + 1}]]
    foreach Y [list [rowy 4] [rowy -1]] {
        rect m3 [expr {$xa + 9.145}] [expr {$Y - 1.0}] [expr {$xb - 9.145}] [expr {$Y + 1.0}]
    }
}
foreach X {-12 192} {
    for {set r -1} {$r < 4} {incr r} {
        set ylow [expr {[rowy $r] - 8.415}]
        set yhigh [expr {[rowy [expr {$r + 1}]] + 8.415}]
        rect m3 [expr {$X - 1.0}] $ylow [expr {$X + 1.0}] $yhigh
    }
}

# SUMMING-NODE CHANNEL
# The four top-plate nets drop on m5 between columns 3 and 4, then fan out on m4 to their spines.
set drop {
    tpp {97.0 93.0 57.0}  sump {100.2 95.0 69.0}  sumn {103.4 93.0 129.5}  tpn {106.6 95.0 143.0}
}
dict for {net d} $drop {
    lassign $d xdrop yfan xsp
    v4 $xdrop [dict get $bus $net]
    v4 $xdrop $yfan
    wire m5 $xdrop $yfan $xdrop [dict get $bus $net] 1.6
    m4 $xdrop $yfan $xsp $yfan
    v3 $xsp $yfan
}
# vss shields under the drops, which span x 96.2 to 107.4. Over the switch row the m3 shield
# is as wide as the column's lanes and the select lane of column 4 allow, and an m4 plate
# 2 um wider than the drops each side lies between them and every wire below.
rect m3 95.4 92.5 107.7 138.7
rect m3 97.5 138.7 106.5 [rowy -1]
rect m4 86.0 96.1 118.0 139.0
foreach y {97.0 117.0 137.5} {
    foreach x {96.0 101.8 107.1} {v3 $x $y}
}
foreach y {0 32.4} {v1 102.0 [expr {$ytile + $y}]; v2 102.0 [expr {$ytile + $y}]}
v3 102.0 143.55
v3 102.0 138.9
spine tpp 57.0 {lm} {} 93.0
spine tpn 143.0 {rm} {} 95.0

# OUTPUTS
# x1p and x1n come down the right side from the array to the CMFB and the OTA, kept apart
# because their coupling loads the OTA differentially
spine x1p 224.6 {km} 33.5 261.6
spine x1n 228.0 {km} 36.0 264.5
m2 [ox -33.1] 33.5 224.6 33.5
m2 [ox 31.6] 36.0 228.0 36.0
foreach {x y} [list 224.6 33.5 228.0 36.0 [ox -33.1] 33.5 [ox 31.6] 36.0] {v2 $x $y}
foreach {name x y} {ccp 199.0 33.5 ccn 212.0 36.0} {
    m4 $x [expr {$ycap + 3.0}] $x $y 0.4
    v3 $x $y
    v2 $x $y
    square m3 $x $y 0.5
}

# SUPPLIES
# Row rails end in via stacks under vertical m5 straps, which land on two m4 buses at the bottom
proc stack {x y} {v1 $x $y; v2 $x $y; v3 $x $y; v4 $x $y}
set bus_vss -30.0
set bus_vdd -33.0
proc strap {x yr ybus {xr {}}} {
    if {$xr ne {}} {m1 $xr $yr $x $yr}
    stack $x $yr
    v4 $x $ybus
    wire m5 $x $yr $x $ybus 1.6
}
foreach row {mnt mn1 mn2} {
    m1 73.9 $yr($row) [ox -25.8] $yr($row)
    strap 74.5 $yr($row) $bus_vss
}
foreach y [list $yr(mp2) $ytap $yr(mp1) $yr(mpt)] {strap 128.5 $y $bus_vdd}
strap 55.5 $yl(n) $bus_vss 54.0
strap 59.0 $yl(p) $bus_vdd 54.0
strap 144.5 $yl(n) $bus_vss 146.0
strap 141.0 $yl(p) $bus_vdd 146.0
strap 192.5 $yk(n) $bus_vss
strap 196.0 $yk(p) $bus_vdd 193.0
strap 136.0 $yd $bus_vss
foreach y {0 32.4} {strap -22.5 [expr {$ytile + $y}] $bus_vss 0}
foreach y {9.1 15.3} {strap -5.5 [expr {$ytile + $y}] $bus_vdd 0}
wire m4 -23.3 $bus_vss 197.0 $bus_vss 1.6
wire m4 -6.3 $bus_vdd 197.0 $bus_vdd 1.6

# the dummy ring reaches the vss strap through a tab left of the corner dummy
set yc [rowy 4]
rect m4 -23.3 [expr {$yc - 1.0}] -20.5 [expr {$yc + 1.0}]
v4 -22.5 $yc
wire m5 -22.5 [expr {$ytile + 32.4}] -22.5 $yc 1.6

# TRACKS
foreach name {ct c1 cc cd ce cf lm lt cb rm rt km kt} {finish $name}

# PORTS
port vss metal4 0 $bus_vss
port vdd metal4 0 $bus_vdd
foreach {net x} {
    rst 39.6  p1e 38.9  p2e 38.2  rstb 36.8  p1eb 36.1  p2eb 35.4
    p1 -8.0  p1b -8.7  p2 -9.4  p2b -10.1
} {
    port $net m2 $x [ty cb $net]
}
port vcmi m3 [ox 30.2] 60.0
port vcmo m3 [ox 40.0] 60.0
port ibias m3 [ox 38.6] 85.0
port iota2 m3 [ox 39.3] 85.0
port x1p m3 224.6 100.0
port x1n m3 228.0 100.0

# OUTPUT
file mkdir build/layout
gds write build/layout/int1.gds
quit -noprompt
