# unit sizes: device, finger width, length, fingers (w is per finger)
array set unit {
    loop     {sky130_fd_pr__nfet_05v0_nvt  10    1   8}
    pair     {sky130_fd_pr__pfet_g5v0d10v5 12.5  1   4}
    paircas  {sky130_fd_pr__pfet_g5v0d10v5 5     0.5 4}
    mirror   {sky130_fd_pr__nfet_g5v0d10v5 5     1   2}
    tail     {sky130_fd_pr__pfet_g5v0d10v5 3.25  1   2}
    tailcas  {sky130_fd_pr__pfet_g5v0d10v5 25    1   8}
    bias     {sky130_fd_pr__pfet_g5v0d10v5 3.2   1   1}
    mvc      {sky130_fd_pr__nfet_05v0_nvt  2     2   1}
    mvcc     {sky130_fd_pr__nfet_g5v0d10v5 2     1   1}
    mgp      {sky130_fd_pr__pfet_g5v0d10v5 4     1   1}
    mgn      {sky130_fd_pr__nfet_g5v0d10v5 1     3   1}
    msp      {sky130_fd_pr__pfet_g5v0d10v5 1     4   1}
    mss      {sky130_fd_pr__nfet_g5v0d10v5 2     1   1}
    msi      {sky130_fd_pr__nfet_g5v0d10v5 1     1   1}
    rs       {sky130_fd_pr__res_generic_po 2     1.25 1}
}

# cells: name unit A B G ring, where A is the even stripes (outer) and B the odd ones
set cells {
    ND1 mirror VSS VSS VSS VSS    ND2 mirror VSS VSS VSS VSS
    MI1 mirror VSS mi  mir VSS    MI2 mirror VSS mi  mir VSS
    ME1 mirror VSS me  mir VSS    ME2 mirror VSS me  mir VSS
    MB1 mirror VSS mb  mir VSS    MB2 mirror VSS mb  mir VSS
    MB3 mirror VSS mb  mir VSS    MB4 mirror VSS mb  mir VSS
    MR1 mirror VSS mr  mir VSS    MR2 mirror VSS mr  mir VSS
    MZ1 mirror VSS mz  mir VSS    MZ2 mirror VSS mz  mir VSS
    CD1 mirror VSS VSS VSS VSS    CD2 mirror VSS VSS VSS VSS
    CI1 mirror mi  mir mirc VSS   CI2 mirror mi  mir mirc VSS
    CE1 mirror me  e   mirc VSS   CE2 mirror me  e   mirc VSS
    CB1 mirror mb  b   mirc VSS   CB2 mirror mb  b   mirc VSS
    CB3 mirror mb  b   mirc VSS   CB4 mirror mb  b   mirc VSS
    CR1 mirror mr  tg  mirc VSS   CR2 mirror mr  tg  mirc VSS
    CZ1 mirror mz  Z   mirc VSS   CZ2 mirror mz  Z   mirc VSS
    MVC  mvc  vc   VDD  e    VSS
    MVCC mvcc vcs  vc   VBNC VSS
    MVS  mvcc VSS  vcs  mir  VSS
    MGN  mgn  VSS  mirc mirc VSS
    MSS  mss  VSS  su   mir  VSS
    MSI  msi  mir  VDD  su   VSS
    RS   rs   xi   X    -    VSS
    MF   loop e    f    Y    VSS   MFB  loop e    f    Y    VSS
    MN   loop b    xi   xi   VSS   MNB  loop b    xi   xi   VSS
    MJ   loop xi   h    h    VSS   MJB  loop xi   h    h    VSS
    MFC  loop f    VDD  h    VSS   MFCB loop f    VDD  h    VSS
    MP1 pair a pc e a   MP2 pair a pc e a   MP3 pair a pc e a   MP4 pair a pc e a
    MD1 pair a dc b a   MD2 pair a dc b a   MD3 pair a dc b a   MD4 pair a dc b a
    MPC paircas pc mir vc pc
    MDC paircas dc b   vc dc
    TD1 tail VDD VDD VDD VDD   TD2 tail VDD VDD VDD VDD
    MT1 tail VDD a  tg  VDD    MTR tail VDD t  tg  VDD    MT2 tail VDD a tg VDD
    MTRC tailcas t tg e t
    SD1 bias VDD VDD VDD VDD   SD2 bias VDD VDD VDD VDD
    KD1 bias VDD VDD VDD VDD   KD2 bias VDD VDD VDD VDD
    MGP  mgp VDD gp   VBP  VDD
    MGPC mgp gp  mirc VBPC VDD
    MSP  msp VDD su   VBP  VDD
}
foreach index {0 1 2 3 4 5 6 7 8 9} {
    lappend cells JS$index bias VDD jc VBP VDD  ZS$index bias VDD jz VBP VDD
    lappend cells JC$index bias jc h VBPC VDD   ZC$index bias jz Z  VBPC VDD
}

# floorplan, bottom to top: row name, rail net, cells ("|" is a well gap)
# matched rows are centred on one axis, where their rails are tapped
set rows {
    mirror   VSS {ND1 MI1 ME1 MB1 MR1 MZ1 MB3 MB4 MZ2 MR2 MB2 ME2 MI2 ND2}
    cascode  -   {CD1 CI1 CE1 CB1 CR1 CZ1 CB3 CB4 CZ2 CR2 CB2 CE2 CI2 CD2}
    misc     -   {MVC MVCC MVS MGN MSS MSI RS}
    loopb    -   {MNB MFB MFCB MJB}
    loopt    -   {MF MN MJ MFC}
    pair     -   {MP1 MD1 MD2 MP2 MP3 MD3 MD4 MP4 | MPC | MDC}
    tail     VDD {TD1 MT1 MTR MT2 TD2 | MTRC}
    source   VDD {SD1 JS0 ZS0 ZS1 JS1 JS2 ZS2 ZS3 JS3 JS4 ZS4 ZS5 JS5 JS6 ZS6 ZS7 JS7 JS8 ZS8 ZS9 JS9 SD2}
    cascodej -   {KD1 JC0 ZC0 ZC1 JC1 JC2 ZC2 ZC3 JC3 JC4 ZC4 ZC5 JC5 JC6 ZC6 ZC7 JC7 JC8 ZC8 ZC9 JC9 KD2 | MGP MGPC MSP}
}
set centred {mirror cascode tail source cascodej}
set centre 40.0

set ports {VDD VSS Y X VBP VBPC VBNC Z}
set probes {e b a xi mir tg}

set wellgap 4.0
set cellgap 0.9
set track_pitch 1.0
set rail_height 2.0

proc grid {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc pad {layer x y wx wy} {
    rect $layer [expr {$x - $wx / 2.0}] [expr {$y - $wy / 2.0}] [expr {$x + $wx / 2.0}] [expr {$y + $wy / 2.0}]
}

# ring box of a generator cell: stripe pitch l + 0.29, ring 0.67 beyond the outer stripes
proc cellsize {name} {
    global unit cell
    lassign $unit([dict get $cell($name) unit]) device w l nf
    if {[string match *res* $device]} {return [list [expr {$w + 1.13}] [expr {$l + 5.43}]]}
    set edge [expr {[string match *pfet* $device] ? 1.01 : 0.965}]
    return [list [expr {$nf * ($l + 0.29) + 1.34}] [expr {$w + 2 * $edge}]]
}

snap internal

# resistors are drawn directly, because the checked generator raises l to its 1.65 um minimum
foreach kind [array names unit] {
    lassign $unit($kind) device w l
    if {![string match *res* $device]} continue
    set parameters [sky130::${device}_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters viagt 100
    load ccii_core_$kind -silent
    box values 0 0 0 0
    sky130::${device}_draw $parameters
}
load ccii_core -silent

foreach {name kind a b g ring} $cells {
    set cell($name) [dict create unit $kind A $a B $b G $g ring $ring]
}

# terminal points of every cell, for the risers
set points {}
proc point {net x y row} {
    global points
    lappend points [list $net [grid $x] [grid $y] $row]
}

proc draw {name x y row} {
    global unit cell
    lassign $unit([dict get $cell($name) unit]) device w l nf
    lassign [cellsize $name] width height
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    set cx [expr {$x + $width / 2.0}]
    set cy [expr {$y + $height / 2.0}]
    if {[string match *res* $device]} {
        box values [grid $cx]um [grid $cy]um [grid $cx]um [grid $cy]um
        getcell ccii_core_[dict get $cell($name) unit] child 0 0
        checksize $name ccii_core_[dict get $cell($name) unit] $width $height
        set reach [expr {$l / 2.0 + 1.08}]
        foreach {px py group} [list [expr {$cx + 0.5}] [expr {$cy + $reach}] B [expr {$cx - 0.5}] [expr {$cy - $reach}] A] {
            pad via1 $px $py 0.32 0.32
            point [dict get $cell($name) $group] $px $py $row
        }
        ringtap $name [expr {$cx - $width / 2.0}] [expr {$cy + $height / 2.0}] $row
        return
    }
    set parameters [sky130::${device}_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nf $nf
    # vias on the top side of the ring only, since the kit's corner vias clash
    dict set parameters viagt 100
    magic::gencell sky130::$device $name {*}$parameters

    checksize $name [instance list celldef $name] $width $height

    set pitch [expr {$l + 0.29}]
    set x0 [expr {$cx - $nf * $pitch / 2.0}]
    set top [expr {$cy + $w / 2.0}]

    # gate bar over the top poly contacts
    set reach [expr {$l / 2.0 - 0.02}]
    rect metal1 [expr {$x0 + $pitch / 2.0 - $reach}] [expr {$top + 0.21}] \
        [expr {$x0 + ($nf - 0.5) * $pitch + $reach}] [expr {$top + 0.38}]
    if {$nf == 1} {
        set gx $cx
    } else {
        set gx [expr {$x0 + ($nf - 0.5) * $pitch}]
    }
    pad via1 $gx [expr {$top + 0.295}] 0.32 0.32
    point [dict get $cell($name) G] $gx [expr {$top + 0.295}] $row

    # source and drain straps
    if {$nf == 1} {
        pad via1 $x0 $cy 0.32 0.34
        pad via1 [expr {$x0 + $pitch}] $cy 0.32 0.34
        point [dict get $cell($name) A] $x0 $cy $row
        point [dict get $cell($name) B] [expr {$x0 + $pitch}] $cy $row
    } else {
        set strap [expr {min(1.0, max(0.34, $w / 5.0))}]
        foreach group {A B} offset [list [expr {$w / 4.0}] [expr {-$w / 4.0}]] first {0 1} {
            set ys [expr {$cy + $offset}]
            rect metal2 [expr {$x0 - 0.17}] [expr {$ys - $strap / 2.0}] \
                [expr {$x0 + $nf * $pitch + 0.17}] [expr {$ys + $strap / 2.0}]
            for {set k $first} {$k <= $nf} {incr k 2} {
                pad via1 [expr {$x0 + $k * $pitch}] $ys 0.32 $strap
            }
            point [dict get $cell($name) $group] [expr {$x0 + $first * $pitch}] $ys $row
        }
    }

    ringtap $name [expr {$cx - $width / 2.0}] [expr {$cy + $height / 2.0}] $row
}

# the placement assumes the generator's ring box, so a kit change stops the script here
proc checksize {name def width height} {
    lassign [cellname property $def FIXED_BBOX] x1 y1 x2 y2
    if {abs(($x2 - $x1) * 0.005 - $width) > 0.003 || abs(($y2 - $y1) * 0.005 - $height) > 0.003} {
        error "$name: generator cell is [expr {($x2 - $x1) * 0.005}] x [expr {($y2 - $y1) * 0.005}], expected $width x $height"
    }
}

# guard ring tapped just outside its top left corner, clear of the first stripe
proc ringtap {name rx ry row} {
    global cell
    rect metal1 [expr {$rx - 0.26}] [expr {$ry - 0.115}] [expr {$rx + 0.3}] [expr {$ry + 0.115}]
    pad via1 [expr {$rx - 0.1}] $ry 0.32 0.32
    point [dict get $cell($name) ring] [expr {$rx - 0.1}] $ry $row
}

# rows and their channels
set y 0.0
set channels {}
foreach {row rail members} $rows {
    if {$row in $centred} {
        # centre the unit group, which ends at the first well gap
        set group [lsearch -exact $members |]
        if {$group < 0} {set group [llength $members]}
        set span [expr {-$cellgap}]
        foreach name [lrange $members 0 [expr {$group - 1}]] {
            set span [expr {$span + [lindex [cellsize $name] 0] + $cellgap}]
        }
        set x [expr {$centre - $span / 2.0}]
    } else {
        set x 0.0
    }
    set height 0.0
    foreach name $members {
        if {$name eq "|"} {
            set x [expr {$x + $wellgap}]
            continue
        }
        lassign [cellsize $name] cw ch
        draw $name $x $y $row
        set x [expr {$x + $cw + $cellgap}]
        set height [expr {max($height, $ch)}]
    }
    set base [expr {$y + $height + 1.0}]
    set nets {}
    foreach item $points {
        lassign $item net px py prow
        if {$prow ne $row || $net eq $rail || $net in $nets} continue
        lappend nets $net
    }
    set tracks [dict create]
    if {$rail ne "-"} {
        dict set tracks $rail [expr {$base + $rail_height / 2.0}]
        set base [expr {$base + $rail_height + 1.0}]
    }
    set index 0
    foreach net $nets {
        dict set tracks $net [expr {$base + $index * $track_pitch}]
        incr index
    }
    lappend channels $row $rail $tracks
    set y [expr {$base + $index * $track_pitch + 1.5}]
}
set top $y

# risers in metal3 from every terminal up to its track or rail
set spans [dict create]
set risers [dict create]
foreach {row rail tracks} $channels {
    foreach item $points {
        lassign $item net px py prow
        if {$prow ne $row} continue
        set ty [dict get $tracks $net]
        pad via2 $px $py 0.37 0.37
        rect metal3 [expr {$px - 0.15}] $py [expr {$px + 0.15}] $ty
        pad via3 $px $ty 0.37 0.4
        dict lappend spans "$row $net" $px
        dict lappend risers "$row $net" [list $px $py $ty]
    }
}

# risers of one net closer than a micron are filled into one, to avoid notches
dict for {key list} $risers {
    set list [lsort -real -index 0 $list]
    foreach left [lrange $list 0 end-1] right [lrange $list 1 end] {
        lassign $left x1 y1 ty
        lassign $right x2 y2
        if {$x2 - $x1 < 1.0} {
            rect metal3 $x1 [expr {max($y1, $y2) - 0.185}] $x2 [expr {$ty + 0.2}]
        }
    }
}

# trunks in metal3 down the left side for nets that leave their row
set present [dict create]
foreach {row rail tracks} $channels {
    dict for {net ty} $tracks {
        if {$net ne $rail} {dict lappend present $net $ty}
    }
}
set trunks [dict create]
set index 0
foreach net [lsort [dict keys $present]] {
    if {[llength [dict get $present $net]] > 1 || $net in {VDD VSS}} {
        dict set trunks $net [expr {-2.0 - $index * 1.0}]
        incr index
    }
}
set bottom -4.0
set ceiling [expr {$top + 2.0}]
dict for {net tx} $trunks {
    set ys [dict get $present $net]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    if {$net eq "VSS"} {set low $bottom}
    if {$net eq "VDD"} {set high $ceiling}
    rect metal3 [expr {$tx - 0.2}] [expr {$low - 0.2}] [expr {$tx + 0.2}] [expr {$high + 0.2}]
    foreach ty $ys {pad via3 $tx $ty 0.5 0.4}
}

# tracks and rails in metal4
foreach {row rail tracks} $channels {
    dict for {net ty} $tracks {
        set xs [dict get $spans "$row $net"]
        if {$net eq $rail} {
            lappend xs [expr {$centre - 1.0}] [expr {$centre + 1.0}]
            set half [expr {$rail_height / 2.0}]
        } else {
            if {[dict exists $trunks $net]} {lappend xs [dict get $trunks $net]}
            set half 0.25
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        rect metal4 $x1 [expr {$ty - $half}] $x2 [expr {$ty + $half}]
        if {$net eq $rail} {
            pad via4 $centre $ty 1.6 1.6
            lappend taps($net) $ty
        }
    }
}

# supply spines in metal5, tapping each rail at the centre of its row
set vss_trunk [dict get $trunks VSS]
rect metal4 [expr {$vss_trunk - 0.25}] [expr {$bottom - 1.0}] [expr {$centre + 1.0}] [expr {$bottom + 1.0}]
pad via3 $vss_trunk $bottom 0.5 0.4
pad via4 $centre $bottom 1.6 1.6
rect metal5 [expr {$centre - 1.0}] [expr {$bottom - 1.0}] [expr {$centre + 1.0}] \
    [expr {[tcl::mathfunc::max {*}$taps(VSS)] + 1.0}]

set vdd_trunk [dict get $trunks VDD]
rect metal4 [expr {$vdd_trunk - 0.25}] [expr {$ceiling - 1.0}] [expr {$centre + 1.0}] [expr {$ceiling + 1.0}]
pad via3 $vdd_trunk $ceiling 0.5 0.4
pad via4 $centre $ceiling 1.6 1.6
rect metal5 [expr {$centre - 1.0}] [expr {[tcl::mathfunc::min {*}$taps(VDD)] - 1.0}] \
    [expr {$centre + 1.0}] [expr {$ceiling + 1.0}]

# labels: ports, then the inner nets that the testbenches probe
set order 0
foreach net [concat $ports $probes] {
    if {$net eq "VSS"} {
        box values [grid [expr {$centre - 0.5}]]um [grid [expr {$bottom - 0.5}]]um \
            [grid [expr {$centre + 0.5}]]um [grid [expr {$bottom + 0.5}]]um
        label $net c metal5
    } elseif {$net eq "VDD"} {
        box values [grid [expr {$centre - 0.5}]]um [grid [expr {$ceiling - 0.5}]]um \
            [grid [expr {$centre + 0.5}]]um [grid [expr {$ceiling + 0.5}]]um
        label $net c metal5
    } else {
        set found 0
        foreach {row rail tracks} $channels {
            if {[dict exists $tracks $net]} {
                set ty [dict get $tracks $net]
                set px [lindex [lsort -real [dict get $spans "$row $net"]] 0]
                pad metal4 $px $ty 0.5 0.5
                box values [grid [expr {$px - 0.2}]]um [grid [expr {$ty - 0.2}]]um \
                    [grid [expr {$px + 0.2}]]um [grid [expr {$ty + 0.2}]]um
                label $net c metal4
                set found 1
                break
            }
        }
        if {!$found} {error "no track for $net"}
    }
    if {$net in $ports} {
        incr order
        port make $order
    }
}

select top cell
file mkdir build/layout
gds write build/layout/ccii_core.gds
quit -noprompt
