# unit sizes: device, finger width, length, fingers (w is per finger), and "end" where the gate and the odd
# stripes are tapped at opposite ends of the cell, because l=0.5 leaves no room for two risers side by side
array set unit {
    loop     {sky130_fd_pr__nfet_05v0_nvt       10    1    8}
    pair     {sky130_fd_pr__pfet_g5v0d10v5      12.5  0.7  4}
    paircas  {sky130_fd_pr__pfet_g5v0d10v5      11.25 0.7  8}
    mirror   {sky130_fd_pr__nfet_g5v0d10v5      7.5   1    1}
    cascode  {sky130_fd_pr__nfet_g5v0d10v5      10    0.5  2 end}
    tail     {sky130_fd_pr__pfet_g5v0d10v5      3.25  1    2}
    tailcas  {sky130_fd_pr__pfet_g5v0d10v5      12.5  0.7  16}
    bias     {sky130_fd_pr__pfet_g5v0d10v5      6.4   2    1}
    biascas  {sky130_fd_pr__pfet_g5v0d10v5      3.2   1    1}
    mvc      {sky130_fd_pr__nfet_05v0_nvt       4     2    1}
    mvs      {sky130_fd_pr__nfet_g5v0d10v5      4     1    1}
    mvp      {sky130_fd_pr__pfet_g5v0d10v5      1     2    1}
    mgp      {sky130_fd_pr__pfet_g5v0d10v5      3.2   2    1}
    mgpc     {sky130_fd_pr__pfet_g5v0d10v5      3.2   1    1}
    mgn      {sky130_fd_pr__nfet_g5v0d10v5      0.5   3.3  1}
    msp      {sky130_fd_pr__pfet_g5v0d10v5      1     4    1}
    mss      {sky130_fd_pr__nfet_g5v0d10v5      2     1    1}
    msi      {sky130_fd_pr__nfet_g5v0d10v5      1     1    1}
    rs       {sky130_fd_pr__res_generic_po      2     1.25 1}
    runit    {sky130_fd_pr__res_high_po_1p41    1.41  3.6  1}
    rgn      {sky130_fd_pr__res_high_po_1p41    1.41  8    1}
}

# the ccii- core is drawn by the same script, with its own floorplan
if {![info exists core]} {set core ccii_core}

# cells: name unit A B G ring, where A is the even stripes (outer) and B the odd ones
# a resistor has A at its bottom end and B at its top end
set cells {
    RD1 runit VSS VSS -   VSS   RD2 runit VSS VSS -   VSS
    RME runit VSS se  -   VSS   RMR runit VSS sr  -   VSS
    RMR2 runit VSS sr2 - VSS    RMB2 runit VSS sb2 - VSS
    RMZ runit VSS sz  -   VSS   RMB1 runit VSS sb1 - VSS
    RMI runit VSS si  -   VSS
    ND1 mirror VSS VSS VSS VSS  ND2 mirror VSS VSS VSS VSS
    MIa mirror si  mi  mir VSS  MIb mirror si  mi  mir VSS
    MEa mirror se  me  mir VSS  MEb mirror se  me  mir VSS
    MB1a mirror sb1 mb  mir VSS  MB1b mirror sb1 mb  mir VSS
    MB2a mirror sb2 mb  mir VSS  MB2b mirror sb2 mb  mir VSS
    MRa mirror sr  mr  mir VSS  MRb mirror sr  mr  mir VSS
    MR2a mirror sr2 mr2 mir VSS  MR2b mirror sr2 mr2 mir VSS
    MZa mirror sz  mz  mir VSS  MZb mirror sz  mz  mir VSS
    CD1 cascode VSS VSS VSS VSS CD2 cascode VSS VSS VSS VSS
    CIa cascode mi  mir mirc VSS  CIb cascode mi  mir mirc VSS
    CEa cascode me  e   mirc VSS  CEb cascode me  e   mirc VSS
    CB1a cascode mb  b   mirc VSS  CB1b cascode mb  b   mirc VSS
    CB2a cascode mb  b   mirc VSS  CB2b cascode mb  b   mirc VSS
    CRa cascode mr  tg  mirc VSS  CRb cascode mr  tg  mirc VSS
    CR2a cascode mr2 tg  mirc VSS  CR2b cascode mr2 tg  mirc VSS
    CZa cascode mz  Z   mirc VSS  CZb cascode mz  Z   mirc VSS
    MVS  mvs  VSS  vc   vn   VSS
    MVN  mvs  VSS  vn   vn   VSS
    MSS  mss  VSS  su   mir  VSS
    MSI  msi  mir  VDD  su   VSS
    MPC  paircas pc mir vc pc
    MDC  paircas dc b   vc dc
    MVC  mvc  vc   VDD  e    VSS
    MGN  mgn  sgn  mirc mirc VSS
    RGN  rgn  VSS  sgn  -    VSS
    TD1 tail VDD VDD VDD VDD   TD2 tail VDD VDD VDD VDD
    MT1 tail VDD a  tg  VDD    MT2 tail VDD a  tg  VDD
    MTR tail VDD t  tg  VDD    MTR2 tail VDD t tg  VDD
    MTRC tailcas t tg e t      MTRC2 tailcas t tg e t
    MP1 pair a pc e a   MP2 pair a pc e a   MP3 pair a pc e a   MP4 pair a pc e a
    MD1 pair a dc b a   MD2 pair a dc b a   MD3 pair a dc b a   MD4 pair a dc b a
    MF   loop e    f    Y    VSS   MFB  loop e    f    Y    VSS
    MN   loop b    xi   xi   VSS   MNB  loop b    xi   xi   VSS
    MJ   loop xi   h    h    VSS   MJB  loop xi   h    h    VSS
    MFC  loop f    VDD  h    VSS   MFCB loop f    VDD  h    VSS
    RS   rs   xi   X    -    VSS
    SD1 bias VDD VDD VDD VDD   SD2 bias VDD VDD VDD VDD
    KD1 biascas VDD VDD VDD VDD   KD2 biascas VDD VDD VDD VDD
    MGP  mgp VDD gp   VBP  VDD
    MGPC mgpc gp mirc VBPC VDD
    MVP  mvp VDD vn   VBP  VDD
    MSP  msp VDD su   VBP  VDD
}
foreach index {0 1 2 3 4 5 6 7 8 9} {
    lappend cells JS$index bias VDD jc VBP VDD  ZS$index bias VDD jz VBP VDD
    lappend cells JC$index biascas jc h VBPC VDD   ZC$index biascas jz Z  VBPC VDD
}

# inverted output and sink of the ccii- core
lappend cells {*}{
    RMK runit VSS sk  -   VSS   RMKR runit VSS skr - VSS
    MKa mirror sk  mk  kg  VSS  MKb mirror sk  mk  kg  VSS
    MKRa mirror skr mkr kg VSS  MKRb mirror skr mkr kg VSS
    CKa cascode mk  Z   mirc VSS  CKb cascode mk  Z   mirc VSS
    CKRa cascode mkr kg mirc VSS  CKRb cascode mkr kg mirc VSS
    MTZ tail VDD tz tg VDD
    MTZC tailcas tz Z e tz
}
foreach index {0 1 2 3 4 5 6 7} {
    lappend cells KS$index bias VDD kj VBP VDD  KJC$index biascas kj kg VBPC VDD
}

# floorplan, bottom to top: row name, rail net, nets wired to the channel below, cells
# "|" is a well gap, and the cells in parentheses are centred on the block axis, where the rails are tapped
# without parentheses the cells up to the first gap are centred
# the loop and pair rows are the same in both cores
set looprows {
    pair     -   {a}
        {MP1 MD1 MD2 MP2 MP3 MD3 MD4 MP4}
    loopb    -   {}
        {MNB MFB MFCB MJB RS}
    loopt    -   {e f Y b xi h VDD VSS}
        {MF MN MJ MFC}
}

set floorplan(ccii_core) [concat {
    resistor VSS {VSS}
        {RD1 RME RMR RMR2 RMB2 RMZ RMB1 RMI RD2}
    mirror   -   {si se sb1 sb2 sr sr2 sz}
        {ND1 MIa MEa MB1a MRa MZa MR2a MB2a MB2b MR2b MZb MRb MB1b MEb MIb ND2}
    cascode  -   {mi me mb mr mr2 mz mir}
        {CD1 CIa CEa CB1a CRa CZa CR2a CB2a CB2b CR2b CZb CRb CB1b CEb CIb CD2 | MVS MVN MSS MSI | MPC | MDC | MVC MGN RGN}
    tail     VDD {tg e}
        {MTRC | ( TD1 MT1 MTR MTR2 MT2 TD2 ) | MTRC2}
} $looprows {
    source   VDD {}
        {SD1 JS0 ZS0 ZS1 JS1 JS2 ZS2 ZS3 JS3 JS4 ZS4 ZS5 JS5 JS6 ZS6 ZS7 JS7 JS8 ZS8 ZS9 JS9 SD2}
    cascodej -   {jc jz}
        {KD1 JC0 ZC0 ZC1 JC1 JC2 ZC2 ZC3 JC3 JC4 ZC4 ZC5 JC5 JC6 ZC6 ZC7 JC7 JC8 ZC8 ZC9 JC9 KD2 | MGP MGPC MSP MVP}
}]

# tracks are stacked in the order in which their nets first appear in the row below, so in the ccii- rows
# mkr comes before mk (the drain of ckr falls to kg 0.15 um beside the drain of mkr, which must stay under it)
# and mk before mr (the tail gates fall to tg beside the rising z drains of ck)
# no two of rme, rmb1 and rmb2 are neighbours, because the tracks of their nets run out past each other's
# via4 pads to the lead capacitors; within that, the order gives the most even source drops
# the j cascodes are on a shorter pitch than their units, and the j and k order is the one in which
# no kj riser from a unit passes a jc riser from a cascode closer than the metal3 rules allow
set floorplan(ccii_core_minus) [concat {
    resistor VSS {VSS}
        {RD1 RMK RMB1 RMR2 RMB2 RMI RMR RME RMKR RD2}
    mirror   -   {si se sb1 sb2 sr sr2 sk skr}
        {ND1 MIa MEa MB1a MKRa MKa MRa MR2a MB2a MB2b MR2b MRb MKb MKRb MB1b MEb MIb ND2}
    cascode  -   {mi me mb mr mr2 mk mkr mir kg}
        {CD1 CIa CEa CB1a CKRa CKa CRa CR2a CB2a CB2b CR2b CRb CKb CKRb CB1b CEb CIb CD2 | MVS MVN MSS MSI | MPC | MDC | MVC MGN RGN}
    tail     VDD {tg e Z}
        {MTRC | ( TD1 MT1 MTR MTZ MTR2 MT2 TD2 ) | MTRC2 | MTZC}
} $looprows {
    source   VDD {}
        {SD1 JS0 KS0 JS1 KS1 JS2 KS2 KS3 JS3 JS4 KS4 KS5 JS5 KS6 JS6 KS7 JS7 SD2}
    cascodej -   {jc kj}
        {KD1 JC0 KJC0 JC1 KJC1 JC2 KJC2 KJC3 JC3 JC4 KJC4 KJC5 JC5 KJC6 JC6 KJC7 JC7 KD2 | MGP MGPC MSP MVP}
}]
set rows $floorplan($core)

# tail finger width of each core, whose netlist gives the reason
array set tailfinger {ccii_core 3.6 ccii_core_minus 2.9}
lset unit(tail) 1 $tailfinger($core)
set centre 50.0

# the resistor, mirror and cascode rows share one pitch, so every riser of one row clears those of the next
array set pitch {resistor 3.82 mirror 3.82 cascode 3.82}

# the upper loop row sits off the lower one, so that their risers into the shared channel interleave
array set shift {loopt 5.0}

set ports {VDD VSS Y X VBP VBPC Z}
array set widenets {
    ccii_core       {si se sb1 sb2 sr sr2 sz}
    ccii_core_minus {si se sb1 sb2 sr sr2 sk skr}
}
set wide $widenets($core)

set wellgap 4.0
set cellgap 0.9
set track_width 0.5
set wide_width 1.0
set track_space 0.5
set rail_height 2.0

proc grid {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc pad {layer x y wx wy} {
    rect $layer [expr {$x - $wx / 2.0}] [expr {$y - $wy / 2.0}] [expr {$x + $wx / 2.0}] [expr {$y + $wy / 2.0}]
}

# ring box of a generator cell: stripe pitch l + 0.29, ring 0.67 beyond the outer stripes
proc cellsize {name} {
    global unit cell
    lassign $unit([dict get $cell($name) unit]) device w l nf
    if {[string match *res_generic* $device]} {return [list [expr {$w + 1.13}] [expr {$l + 5.43}]]}
    if {[string match *res_high* $device]} {return [list [expr {$w + 1.13}] [expr {$l + 5.29}]]}
    set edge [expr {[string match *pfet* $device] ? 1.01 : 0.965}]
    return [list [expr {$nf * ($l + 0.29) + 1.34}] [expr {$w + 2 * $edge}]]
}

# end contacts of a resistor: x offset of the vias, their height above the centre and the x offset of the
# bottom riser, which the narrow high_po head moves out on metal2 to clear the riser of the top end
proc resend {device l} {
    if {[string match *res_generic* $device]} {return [list 0.5 [expr {$l / 2.0 + 1.08}] 0.5]}
    return [list 0.3 [expr {$l / 2.0 + 1.0}] 0.9]
}

proc terminals {name} {
    global cell
    set terms {}
    foreach key {A B G ring} {
        set net [dict get $cell($name) $key]
        if {$net ne "-"} {lappend terms $net}
    }
    return $terms
}

snap internal

# the generic poly resistor is drawn directly, because the checked generator raises l to its 1.65 um minimum
foreach kind [array names unit] {
    lassign $unit($kind) device w l
    if {![string match *res_generic* $device]} continue
    set parameters [sky130::${device}_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters viagt 100
    load ${core}_$kind -silent
    box values 0 0 0 0
    sky130::${device}_draw $parameters
}
load $core -silent

foreach {name kind a b g ring} $cells {
    set cell($name) [dict create unit $kind A $a B $b G $g ring $ring]
}

# cell positions along each row
set placed {}
foreach {row rail down members} $rows {
    set x 0.0
    set items {}
    set first {}
    set last {}
    set ingroup 0
    if {"(" ni $members} {
        set group [lsearch -exact $members |]
        if {$group < 0} {set group [llength $members]}
        set members [linsert [linsert $members $group )] 0 (]
    }
    foreach name $members {
        switch -- $name {
            | {set x [expr {$x + $wellgap}]}
            ( {set ingroup 1; set first $x}
            ) {set ingroup 0; set last [expr {$x - $step + [lindex [cellsize $previous] 0]}]}
            default {
                lassign [cellsize $name] cw ch
                lappend items $name $x
                if {$ingroup && [info exists pitch($row)]} {
                    set step $pitch($row)
                } else {
                    set step [expr {$cw + $cellgap}]
                }
                set previous $name
                set x [expr {$x + $step}]
            }
        }
    }
    set offset [expr {$centre - ($first + $last) / 2.0}]
    if {[info exists shift($row)]} {set offset [expr {$offset + $shift($row)}]}
    set positions {}
    foreach {name cx} $items {lappend positions $name [expr {$cx + $offset}]}
    lappend placed $row $positions
}

# channel k lies above row k, channel -1 below the first row
# in each channel the nets of the row below come first, then the shared nets, then those of the row above
set index 0
set rowindex [dict create]
foreach {row rail down members} $rows {
    dict set rowindex $row $index
    foreach {name cx} [dict get $placed $row] {
        foreach net [terminals $name] {
            if {$net in $down} {
                dict set falling([expr {$index - 1}]) $net 1
            } else {
                dict set rising($index) $net 1
            }
        }
    }
    if {$rail ne "-"} {
        set railchannel($row) [expr {$rail in $down ? $index - 1 : $index}]
    }
    incr index
}
set rowcount $index

proc trackwidth {net rails} {
    global wide track_width wide_width rail_height
    if {$net in $rails} {return $rail_height}
    if {$net in $wide} {return $wide_width}
    return $track_width
}

set y 0.0
set tracks [dict create]
set rowy [dict create]
for {set k -1} {$k < $rowcount} {incr k} {
    if {$k >= 0} {
        set row [lindex $rows [expr {4 * $k}]]
        set height 0.0
        foreach {name cx} [dict get $placed $row] {
            set height [expr {max($height, [lindex [cellsize $name] 1])}]
        }
        dict set rowy $row $y
        set y [expr {$y + $height + 0.75}]
    }
    set from [expr {[info exists rising($k)] ? [dict keys $rising($k)] : {}}]
    set to [expr {[info exists falling($k)] ? [dict keys $falling($k)] : {}}]
    set rails {}
    foreach {row rail down members} $rows {
        if {[info exists railchannel($row)] && $railchannel($row) == $k} {lappend rails $rail}
    }
    set order {}
    foreach net $rails {if {$net in $from} {lappend order $net}}
    foreach net $from {if {$net ni $to && $net ni $order} {lappend order $net}}
    foreach net $from {if {$net in $to && $net ni $order} {lappend order $net}}
    foreach net $to {if {$net ni $order && $net ni $rails} {lappend order $net}}
    foreach net $rails {if {$net ni $order} {lappend order $net}}
    set channel [dict create]
    foreach net $order {
        set width [trackwidth $net $rails]
        dict set channel $net [list [expr {$y + $width / 2.0}] $width [expr {$net in $rails}]]
        set y [expr {$y + $width + $track_space}]
    }
    dict set tracks $k $channel
    set y [expr {$y + 1.0}]
}
set top $y

# terminal points of every cell, for the risers
set points {}
proc point {net x y row} {
    global points rows rowindex
    set k [dict get $rowindex $row]
    set down [lindex $rows [expr {4 * $k + 2}]]
    if {$net in $down} {incr k -1}
    lappend points [list $net [grid $x] [grid $y] $k]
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

proc draw {name x y row} {
    global unit cell core
    lassign $unit([dict get $cell($name) unit]) device w l nf style
    lassign [cellsize $name] width height
    set cx [expr {$x + $width / 2.0}]
    set cy [expr {$y + $height / 2.0}]
    set parameters [sky130::${device}_defaults]
    dict set parameters w $w
    dict set parameters l $l
    # vias on the top side of the ring only, since the kit's corner vias clash
    dict set parameters viagt 100

    if {[string match *res* $device]} {
        if {[string match *res_generic* $device]} {
            box values [grid $cx]um [grid $cy]um [grid $cx]um [grid $cy]um
            getcell ${core}_[dict get $cell($name) unit] child 0 0
            checksize $name ${core}_[dict get $cell($name) unit] $width $height
        } else {
            box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
            magic::gencell sky130::$device $name {*}$parameters
            checksize $name [instance list celldef $name] $width $height
        }
        lassign [resend $device $l] dx reach jog
        foreach {px py group} [list [expr {$cx + $dx}] [expr {$cy + $reach}] B [expr {$cx - $dx}] [expr {$cy - $reach}] A] {
            pad via1 $px $py 0.32 0.32
            if {$group eq "A" && $jog > $dx} {
                rect metal2 [expr {$cx - $jog - 0.16}] [expr {$py - 0.16}] [expr {$px + 0.16}] [expr {$py + 0.16}]
                set px [expr {$cx - $jog}]
            }
            point [dict get $cell($name) $group] $px $py $row
        }
        ringtap $name [expr {$cx - $width / 2.0}] [expr {$cy + $height / 2.0}] $row
        return
    }

    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    dict set parameters nf $nf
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
    } elseif {$style eq "end"} {
        set gx [expr {$x0 + $pitch / 2.0}]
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
            set px [expr {$x0 + $first * $pitch}]
            if {$style eq "end" && $group eq "B"} {set px [expr {$x0 + $nf * $pitch}]}
            point [dict get $cell($name) $group] $px $ys $row
        }
    }

    ringtap $name [expr {$cx - $width / 2.0}] [expr {$cy + $height / 2.0}] $row
}

# cells
set rowextent [dict create]
foreach {row positions} $placed {
    set y [dict get $rowy $row]
    set left 1e9
    foreach {name x} $positions {
        draw $name $x $y $row
        set left [expr {min($left, $x)}]
    }
    set height 0.0
    foreach {name x} $positions {set height [expr {max($height, [lindex [cellsize $name] 1])}]}
    dict set rowextent $row [list $left $y [expr {$y + $height}]]
}

# risers in metal3 from every terminal up or down to its track or rail
set spans [dict create]
set risers [dict create]
foreach item $points {
    lassign $item net px py k
    set ty [lindex [dict get $tracks $k $net] 0]
    pad via2 $px $py 0.37 0.37
    rect metal3 [expr {$px - 0.15}] $py [expr {$px + 0.15}] $ty
    set near 0
    if {[dict exists $spans "$k $net"]} {
        foreach other [dict get $spans "$k $net"] {
            if {abs($other - $px) < 0.6} {set near 1}
        }
    }
    # risers this close are merged below, and one via3 serves both
    if {!$near} {pad via3 $px $ty 0.37 0.4}
    dict lappend spans "$k $net" $px
    set direction [expr {$ty > $py ? 1 : -1}]
    dict lappend risers "$k $net $direction" [list $px $py $ty]
}

# risers of different nets must clear each other where they share a channel
dict for {key list} $risers {
    lassign $key k net
    foreach item $list {lappend bychannel($k) [list $net {*}$item]}
}
foreach k [array names bychannel] {
    set list [lsort -real -index 1 $bychannel($k)]
    set count [llength $list]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $list $i] net1 x1 y1 t1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $list $j] net2 x2 y2 t2
            if {$x2 - $x1 >= 0.64} break
            if {$net1 eq $net2} continue
            if {min(max($y1, $t1), max($y2, $t2)) + 0.2 > max(min($y1, $t1), min($y2, $t2)) - 0.2} {
                error "risers of $net1 at $x1 and $net2 at $x2 collide in channel $k"
            }
        }
    }
}

# risers of one net closer than a micron are filled into one, to avoid notches
dict for {key list} $risers {
    lassign $key k net direction
    set list [lsort -real -index 0 $list]
    foreach left [lrange $list 0 end-1] right [lrange $list 1 end] {
        lassign $left x1 y1 ty
        lassign $right x2 y2
        if {$x2 - $x1 < 1.0} {
            if {$direction > 0} {
                rect metal3 $x1 [expr {max($y1, $y2) - 0.185}] $x2 [expr {$ty + 0.2}]
            } else {
                rect metal3 $x1 [expr {min($y1, $y2) + 0.185}] $x2 [expr {$ty - 0.2}]
            }
        }
    }
}

# risers of one net that meet a track from both sides get the same fill at the track
dict for {key list} $spans {
    lassign $key k net
    set ty [lindex [dict get $tracks $k $net] 0]
    set list [lsort -real $list]
    foreach x1 [lrange $list 0 end-1] x2 [lrange $list 1 end] {
        if {$x2 - $x1 < 1.0} {rect metal3 [expr {$x1 - 0.185}] [expr {$ty - 0.2}] [expr {$x2 + 0.185}] [expr {$ty + 0.2}]}
    }
}

# trunks in metal3 beside the rows they pass, for nets in more than one channel
set present [dict create]
dict for {k channel} $tracks {
    dict for {net track} $channel {
        lassign $track ty width rail
        if {!$rail} {dict lappend present $net $ty}
    }
}
set bottom -4.0
set ceiling [expr {$top + 2.0}]
set trunks [dict create]
set claimed {}
set crossing {}
dict for {key list} $risers {
    foreach item $list {
        lassign $item px py ty
        lappend crossing [list [lindex $key 1] $px [expr {min($py, $ty)}] [expr {max($py, $ty)}]]
    }
}
foreach net [lsort [dict keys $present]] {
    set ys [dict get $present $net]
    if {[llength $ys] < 2 && $net ni {VDD VSS}} continue
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    if {$net eq "VSS"} {set low $bottom}
    if {$net eq "VDD"} {set high $ceiling}
    set left 1e9
    dict for {row extent} $rowextent {
        lassign $extent x y1 y2
        if {$y2 > $low && $y1 < $high} {set left [expr {min($left, $x)}]}
    }
    set tx [expr {$left - 1.5}]
    set moved 1
    while {$moved} {
        set moved 0
        foreach other $claimed {
            lassign $other ox olow ohigh
            if {abs($ox - $tx) < 1.0 && $olow < $high + 1.0 && $ohigh > $low - 1.0} {
                set tx [expr {$ox - 1.0}]
                set moved 1
            }
        }
        # a trunk reaches past its rows into the channels, where risers of a wider row may stand
        foreach item $crossing {
            lassign $item other px y1 y2
            if {$other ne $net && abs($px - $tx) < 0.8 && $y1 < $high + 0.4 && $y2 > $low - 0.4} {
                set tx [expr {$px - 0.8}]
                set moved 1
            }
        }
    }
    lappend claimed [list $tx $low $high]
    dict set trunks $net $tx
    rect metal3 [expr {$tx - 0.2}] [expr {$low - 0.2}] [expr {$tx + 0.2}] [expr {$high + 0.2}]
    foreach ty $ys {pad via3 $tx $ty 0.5 0.4}
}

# tracks and rails in metal4
dict for {k channel} $tracks {
    dict for {net track} $channel {
        lassign $track ty width rail
        set xs [dict get $spans "$k $net"]
        if {$rail} {
            lappend xs [expr {$centre - 1.0}] [expr {$centre + 1.0}]
        } elseif {[dict exists $trunks $net]} {
            lappend xs [dict get $trunks $net]
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        rect metal4 $x1 [expr {$ty - $width / 2.0}] $x2 [expr {$ty + $width / 2.0}]
        if {$rail} {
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

# port capacitors: columns of 30 um mim units to the right of the core, joined by the kit's generator
# along each column (top plates in metal4, bottom plates through the metal4 strip on the right side)
set capunit 30
select top cell
lassign [box values] corex1 corey1 corex2 corey2
set coreright [expr {$corex2 * 0.005}]

proc capcolumn {name x ytop ny {length 30}} {
    global capunit
    set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set parameters w $capunit
    dict set parameters l $length
    dict set parameters lmax [expr {max(30, $length)}]
    dict set parameters ny $ny
    box values [grid $x]um [grid $ytop]um [grid $x]um [grid $ytop]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$parameters
    select cell $name
    lassign [box values] x1 y1 x2 y2
    return [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
}

# first track of a net, extended in metal4 to x
proc extend {net x} {
    global tracks spans
    dict for {k channel} $tracks {
        if {![dict exists $channel $net]} continue
        lassign [dict get $channel $net] ty width
        set from [tcl::mathfunc::max {*}[dict get $spans "$k $net"]]
        rect metal4 [expr {$from - 0.25}] [expr {$ty - $width / 2.0}] [expr {$x + 0.8}] [expr {$ty + $width / 2.0}]
        return $ty
    }
    error "no track for $net"
}

proc via4pad {x y} {
    pad via4 $x $y 1.6 1.6
}

# lanes in metal5 between the core and the columns, one a net
set lane [dict create]
set lx [expr {$coreright + 3.0}]
foreach net {se sb2 sb1 b xi} {
    dict set lane $net $lx
    set lx [expr {$lx + 3.6}]
}
set arrayx [expr {$lx + 2.0}]
set columngap 2.5

# ca, one column, its top plate reached by the a track
# a shorter column is centred on those of cb (31.6 um a unit), so that the a track meets a unit and not a gap
array set caunits {ccii_core 5 ccii_core_minus 4}
set ytop 130.0
set ca [capcolumn CA $arrayx [expr {$ytop - (5 - $caunits($core)) * 15.8}] $caunits($core)]
lassign $ca cx1 cy1 cx2 cy2
set ya [extend a [expr {$cx1 + 3.0}]]
set columns [list $ca]

# cb, columns of five, top plates joined in metal5 above the columns
array set cbcolumns {ccii_core 4 ccii_core_minus 3}
set x [expr {$cx2 + $columngap}]
for {set k 1} {$k <= $cbcolumns($core)} {incr k} {
    set column [capcolumn CB$k $x $ytop 5]
    lappend columns $column
    set x [expr {[lindex $column 2] + $columngap}]
}
set bartop [expr {[tcl::mathfunc::max {*}[lmap column $columns {lindex $column 3}]] + 4.0}]
foreach column [lrange $columns 1 end] {
    lassign $column x1 y1 x2 y2
    set px [expr {$x1 + 15.0}]
    rect metal4 [expr {$px - 1.0}] [expr {$y2 - 2.0}] [expr {$px + 1.0}] [expr {$bartop + 1.0}]
    via4pad $px $bartop
    set lastbar $px
}
set yb [extend b [dict get $lane b]]
via4pad [dict get $lane b] $yb
rect metal5 [expr {[dict get $lane b] - 0.8}] [expr {$yb - 0.8}] [expr {[dict get $lane b] + 0.8}] [expr {$bartop + 0.8}]
via4pad [dict get $lane b] $bartop
rect metal5 [expr {[dict get $lane b] - 0.8}] [expr {$bartop - 0.8}] [expr {$lastbar + 0.8}] [expr {$bartop + 0.8}]

# bottom plates of ca and cb to x' by a metal4 bar under the columns
set barlow [expr {[tcl::mathfunc::min {*}[lmap column $columns {lindex $column 1}]] - 4.0}]
foreach column $columns {
    lassign $column x1 y1 x2 y2
    rect metal4 [expr {$x2 - 0.52}] [expr {$barlow - 0.5}] $x2 [expr {$y1 + 1.0}]
    set lastlow $x2
}
set yx [extend xi [dict get $lane xi]]
via4pad [dict get $lane xi] $yx
rect metal5 [expr {[dict get $lane xi] - 0.8}] [expr {$barlow - 0.8}] [expr {[dict get $lane xi] + 0.8}] [expr {$yx + 0.8}]
via4pad [dict get $lane xi] $barlow
rect metal4 [expr {[dict get $lane xi] - 0.8}] [expr {$barlow - 0.5}] $lastlow [expr {$barlow + 0.5}]

# lead capacitors of the e and b sinks under the core, bottom plates on the vss rail
array set leadlength {
    ccii_core       {sb1 38 sb2 38 se 38}
    ccii_core_minus {sb1 38 sb2 38 se 120}
}
set leadtop [expr {$bottom - 5.0}]
set leadx 20.0
set drop 5.0
set railright 0.0
foreach net {sb1 sb2 se} {
    set lead [dict get $leadlength($core) $net]
    lassign [capcolumn CL$net $leadx [expr {$leadtop - $lead - 1.0}] 1 $lead] x1 y1 x2 y2
    rect metal4 [expr {$x2 - 0.52}] [expr {$y2 - 1.0}] $x2 [expr {$bottom + 0.5}]
    set railright $x2
    set leadx [expr {$x2 + 3.0}]
    dict set leads $net [list [expr {$x1 + 15.0}] $y2]
}
rect metal4 [expr {$centre + 0.5}] [expr {$bottom - 1.0}] $railright [expr {$bottom + 1.0}]
foreach net {se sb2 sb1} {
    lassign [dict get $leads $net] px py
    set py [expr {$py - $drop}]
    set drop [expr {$drop + 7.0}]
    set lx [dict get $lane $net]
    set ty [extend $net $lx]
    via4pad $lx $ty
    rect metal5 [expr {$lx - 0.8}] [expr {$py - 0.8}] [expr {$lx + 0.8}] [expr {$ty + 0.8}]
    rect metal5 [expr {$px - 0.8}] [expr {$py - 0.8}] [expr {$lx + 0.8}] [expr {$py + 0.8}]
    via4pad $px $py
}

# labels: supplies on their spines, every other net on its first track, ports first in their order
set first [dict create]
dict for {k channel} $tracks {
    dict for {net track} $channel {
        if {$net in {VDD VSS} || [dict exists $first $net]} continue
        dict set first $net [list [lindex [lsort -real [dict get $spans "$k $net"]] 0] [lindex $track 0]]
    }
}
set order 0
foreach net [concat $ports [lsort [dict keys $first]]] {
    if {$net in $ports && $order >= [llength $ports]} continue
    if {$net eq "VSS" || $net eq "VDD"} {
        set py [expr {$net eq "VSS" ? $bottom : $ceiling}]
        box values [grid [expr {$centre - 0.5}]]um [grid [expr {$py - 0.5}]]um \
            [grid [expr {$centre + 0.5}]]um [grid [expr {$py + 0.5}]]um
        label $net c metal5
    } else {
        if {![dict exists $first $net]} {error "no track for $net"}
        lassign [dict get $first $net] px ty
        pad metal4 $px $ty 0.5 0.5
        box values [grid [expr {$px - 0.2}]]um [grid [expr {$ty - 0.2}]]um \
            [grid [expr {$px + 0.2}]]um [grid [expr {$ty + 0.2}]]um
        label $net c metal4
    }
    if {$net in $ports} {port make [incr order]}
}

select top cell
file mkdir build/layout
gds write build/layout/$core.gds
quit -noprompt
