# gm_cell layout

# device sizes, w and l in um
set size(M4)   {4 8}      ;# load: 32 um2 for flicker, CMFB driven
set size(M3)   {8 2}      ;# cascode: wide, own well, 0.5 V on M4
set size(M1)   {4 2}      ;# regulated cascode: 8 um2 for matching
set size(M2)   {1.2 20}   ;# triode pair: W/L of M0, 24 um2 for matching
set size(MG6)  {4 2}      ;# tail: vtn unit, ID2
set size(MBT)  {2 8}      ;# booster tail: about ID2/2, 4x for booster noise
set size(MBI)  {8 8}      ;# booster input: 64 um2 for flicker and offset
set size(MBM)  {1 32}     ;# booster mirror: 1/32, low gm for noise
set size(MF)   {2 2}      ;# follower: output near 0.95 V
set size(MFB)  {1 4}      ;# follower bias: vbf unit, IBF
set size(MET)  {2 8}      ;# error amplifier tail: ID2/2, mirror poles above the CM crossover
set size(MEI)  {8 4}      ;# error amplifier input: 32 um2 for offset
set size(MEN)  {1 2}      ;# error amplifier diodes: L 2 for a fast pole at eas
set size(MEM)  {0.875 2}  ;# error amplifier mirror: 1.75:1 in two units
set size(MEP)  {1.75 8}   ;# M4 diode: 0.44 ID2, so M4's 4/8 carries ID2
set size(MEPC) {3.5 2}    ;# cascode: twice MEP's width, same VSD as M4
set size(MDT1) {1.25 8}   ;# drain-reference tail: 1.25 x MDT2, 0.39 uA
set size(MDT2) {1 8}      ;# drain-reference tail: half of MET, 0.31 uA
set size(MDA)  {5.3 8}    ;# drain-reference feedback pair: W/L 2/3, the gm of MDS at 1.25 x its current
set size(MD)   {8 8}      ;# drain-reference tail pair: 64 um2 for offset
set size(MDL)  {4 32}     ;# drain-reference mirror: 128 um2, its offset dominated the follower
set size(RS)   {0.5 850}  ;# sense resistor: 2.75 MOhm at tt, half the divider lag
set size(MSW)  {1 1}      ;# power-down switch: off in operation, L for the gate pad's Metal2 area
set size(CC)   56.57      ;# CM compensation: 4.8 pF, sets CMFB phase margin with M4
set size(CB)   34.64      ;# booster compensation: 1.8 pF to the tail, so M1's gate follows the tail at wake-up
set size(CF)   16         ;# divider bypass: cancels divider pole

# devices: name, type, size, drain, gate, source, body
set devices {
    M4A  p M4   c4a         cmfb_in    vdd  vdd
    M3A  p M3   outn        vbpc       c4a  c4a
    M1A  n M1   outn        boost_a_in vd2a vss
    M2A  n M2   vd2a        inp        tail vss
    MG6A n MG6  tail        vtn        vss  vss
    M4B  p M4   c4b         cmfb_in    vdd  vdd
    M3B  p M3   outp        vbpc       c4b  c4b
    M1B  n M1   outp        boost_b_in vd2b vss
    M2B  n M2   vd2b        inn        tail vss
    MG6B n MG6  tail        vtn        vss  vss
    MBTA p MBT  bta         vbp        vdd  vdd
    MBOA p MBI  boost_a_out vd2a       bta  vdd
    MBRA p MBI  bma         vdl        bta  vdd
    MBNA n MBM  bma         bma        vss  vss
    MBMA n MBM  boost_a_out bma        vss  vss
    MBTB p MBT  btb         vbp        vdd  vdd
    MBOB p MBI  boost_b_out vd2b       btb  vdd
    MBRB p MBI  bmb         vdl        btb  vdd
    MBNB n MBM  bmb         bmb        vss  vss
    MBMB n MBM  boost_b_out bmb        vss  vss
    MFP  n MF   vdd         outp       fp   vss
    MFN  n MF   vdd         outn       fn   vss
    MFR  n MF   vdd         vcm        cmr  vss
    MFBP n MFB  fp          vbf        vss  vss
    MFBN n MFB  fn          vbf        vss  vss
    MFBR n MFB  cmr         vbf        vss  vss
    MET  p MET  eat         vbp        vdd  vdd
    MES  p MEI  eas         cms        eat  vdd
    MER  p MEI  ear         cmr        eat  vdd
    MENS n MEN  eas         eas        vss  vss
    MENR n MEN  ear         ear        vss  vss
    MEM1 n MEM  cmfb_out    eas        vss  vss
    MEM2 n MEM  cmfb_out    eas        vss  vss
    MEP  p MEP  c4e         cmfb_out   vdd  vdd
    MEPC p MEPC cmfb_out    vbpc       c4e  c4e
    MDT1 p MDT1 dt1         vbp        vdd  vdd
    MDT2 p MDT2 dt2         vbp        vdd  vdd
    MDP  p MDA  dda         vd2        dt1  vdd
    MDF  p MDA  vdl         vdl        dt1  vdd
    MDS  p MD   dda         tail       dt2  vdd
    MDR  p MD   vdl         vtr        dt2  vdd
    MDL1 n MDL  dda         dda        vss  vss
    MDL2 n MDL  vdl         dda        vss  vss
    MPDBA n MSW boost_a_out enb        vss  vss
    MPDBB n MSW boost_b_out enb        vss  vss
    MPDVA n MSW vd2a        enb        vss  vss
    MPDVB n MSW vd2b        enb        vss  vss
    MPDT n MSW  tail        enb        vss  vss
    MPDS p MSW  cms         en         vdd  vdd
    MPDR n MSW  cmr         enb        vss  vss
    MPDC n MSW  cmfb_out    enb        vss  vss
    MPDL n MSW  vdl         enb        vss  vss
    MPDF n MSW  dt1         enb        vss  vss
    MPDG n MSW  dt2         enb        vss  vss
}

# resistors and capacitors: name, size, ends or plates (top first)
set resistors {RP RS fp cms RN RS fn cms}
set capacitors {
    CBA CB boost_a_out tail
    CBB CB boost_b_out tail
    CFP CF fp          cms
    CFN CF fn          cms
    CCP CC outp        vss
    CCN CC outn        vss
}

set ports {inp inn outp outn vd2 vtn vbp vbpc vbf vcm vdd vss cmfb_out cmfb_in
    boost_a_out boost_a_in boost_b_out boost_b_in vtr en enb}

# rows from the bottom: a device, NAME/k for one of k equal parts, ~ for a dummy,
# and one unit of a capacitor that is made of equal squares
set rows {
    {MBNA MBMA MBMB MBNB}
    {~M2A/2 M2A/2 M2B/2 ~M2A/2}
    {~M2A/2 M2B/2 M2A/2 ~M2A/2}
    {~M1A/2 M1A/2 M1B/2 M1B/2 M1A/2 ~M1A/2 ~MG6A/2 MG6A/2 MG6B/2 MG6A/2 MG6B/2 ~MG6A/2 MFP MFN MFR}
    {MFBP MFBN MFBR MDL1 MDL2 MENS MENR MEM1 MEM2}
    {~M4A/2 M4A/2 M4B/2 M4A/2 M4B/2 ~M4A/2 MBTA MBTB MET MEP}
    {M3A M3B MBOA MBRA MBRB MBOB MEPC MES MER}
    {MDT1 MDT2 ~MDP MDP MDF MDR MDS ~MDP}
    {MPDBA MPDBB MPDVA MPDVB MPDT MPDL MPDF MPDG MPDR MPDC MPDS}
    {RS CFP CFN}
    {CBA CBA CBB CBB}
    {CBB CBB CBA CBA}
    {CCP CCP CCN CCN}
    {CCN CCN CCP CCP}
}

# routing grid
set track_pitch 1.6
set spine_pitch 2.0
set stripes_per_resistor 40

# drawing helpers
proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# generate a kit device into the scratch cell, and read back its labels
set generated 0
proc generate {device args} {
    global generated generated_cells
    set key "$device $args"
    if {[info exists generated_cells($key)]} {
        return $generated_cells($key)
    }
    load scratch
    set before [cellname list children scratch]
    box values 0 0 0 0
    magic::gencell sg13g2::$device unit[incr generated] {*}$args
    foreach child [cellname list children scratch] {
        if {$child ni $before} {set def $child}
    }
    load $def
    save $def
    set labels [dict create bbox [property FIXED_BBOX]]
    set file [open $def.mag]
    set text [read $file]
    close $file
    foreach {line x1 y1 x2 y2 name} [regexp -all -inline -line \
            {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        dict set labels $name [list [expr {($x1 + $x2) * 0.0025}] [expr {($y1 + $y2) * 0.0025}]]
    }
    dict set labels def $def
    set generated_cells($key) $labels
    return $labels
}

# one MOS tile with gate contacts at both ends, which keeps pSD clear of the gate
proc mos_cell {type w l} {
    set device [expr {$type eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
    return [generate $device w $w l $l nf 1 m 1 guard 1 topc 1 botc 1 gate_ring 0 doports 1]
}

# netlist tables into arrays
foreach {name type key drain gate source body} $devices {
    set device($name) [list $type $key $drain $gate $source $body]
}
foreach {name key plus minus} $resistors {
    set resistor($name) [list $key $plus $minus]
}
foreach {name key top bottom} $capacitors {
    set capacitor($name) [list $key $top $bottom]
}

# place every device not named in a row on a row of its own
set placed {}
foreach row $rows {
    foreach token $row {
        lappend placed [lindex [split [string trimleft $token ~] /] 0]
    }
}
set extra {}
foreach name [array names device] {
    if {$name ni $placed} {lappend extra $name}
}
if {[llength $extra]} {
    set rows [linsert $rows end-4 [lsort $extra]]
}

# tiles: footprint around the centre, and the stubs that leave it
proc mos_tile {token} {
    global device size
    set dummy [string match ~* $token]
    lassign [split [string trimleft $token ~] /] name parts
    if {$parts eq ""} {set parts 1}
    lassign $device($name) type key drain gate source body
    lassign $size($key) w l
    set cell [mos_cell $type [snap [expr {double($w) / $parts}]] $l]
    if {$dummy} {
        set rail [expr {$type eq "n" ? "vss" : "vdd"}]
        lassign [list $rail $rail $rail $rail] drain gate source body
    }
    lassign [dict get $cell bbox] x1 y1 x2 y2
    set margin 0.8
    lassign [dict get $cell D] dx dy
    lassign [dict get $cell S] sx sy
    # source and drain stubs sit 0.1 um outward, to clear the top gate contact
    set stubs [list [list up [expr {$dx - 0.1}] $dy $drain {}] [list up [expr {$sx + 0.1}] $sy $source {}] \
        [list up [expr {$x1 - 0.45}] $y2 $body tap] [list down 0 [expr {-$w / $parts / 2.0 - 0.22}] $gate {}]]
    return [dict create kind mos type $type def [dict get $cell def] stubs $stubs \
        box [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]]
}

proc resistor_tile {} {
    global size resistor stripes_per_resistor
    lassign $size(RS) w l
    set count [expr {2 * $stripes_per_resistor + 2}]
    set cell [generate rhigh w $w l [snap [expr {double($l) / $stripes_per_resistor}]] \
        nx $count m 1 bar 0 guard 1]
    lassign [dict get $cell bbox] x1 y1 x2 y2
    lassign [lrange $resistor(RP) 1 2] plus_a minus_a
    lassign [lrange $resistor(RN) 1 2] plus_b minus_b
    set last [expr {2 * $stripes_per_resistor - 1}]
    set stubs [list [list down $x1 [expr {$y1 - 0.45}] vss ringtap]]
    foreach {stripe net} [list 1 $plus_a 2 $plus_b $last $minus_a [expr {$last + 1}] $minus_b] {
        lassign [dict get $cell R2_$stripe] x y
        lappend stubs [list down $x $y $net {}]
    }
    return [dict create kind resistor type r def [dict get $cell def] cell $cell stubs $stubs \
        box [list [expr {$x1 - 0.8}] [expr {$y1 - 0.8}] [expr {$x2 + 0.8}] [expr {$y2 + 0.8}]]]
}

proc capacitor_tile {name} {
    global size capacitor
    lassign $capacitor($name) key top bottom
    set side $size($key)
    set count [expr {int(ceil($side / 30.0))}]
    set unit [snap [expr {$side / $count}]]
    set cell [generate cap_cmim w $unit l $unit]
    lassign [dict get $cell bbox] x1 y1 x2 y2
    set stubs [list [list down [expr {$x1 + 1.0}] [expr {$y1 - 1.2}] $bottom plate] \
        [list down [expr {$x1 + 5.0}] [expr {$y1 - 3.8}] $top topplate]]
    return [dict create kind capacitor type c def [dict get $cell def] stubs $stubs \
        box [list [expr {$x1 - 0.5}] [expr {$y1 - 5.0}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]]]
}

proc tile {token} {
    global capacitor
    if {$token eq "RS"} {return [resistor_tile]}
    if {[info exists capacitor($token)]} {return [capacitor_tile $token]}
    return [mos_tile $token]
}

# every capacitor must have all its squares in the rows
foreach name [array names capacitor] {
    set side $size([lindex $capacitor($name) 0])
    set count [expr {int(ceil($side / 30.0)) ** 2}]
    set found [llength [lsearch -all [concat {*}$rows] $name]]
    if {$found != $count} {
        error "$name needs $count squares in the rows, and $found are there"
    }
}

# make every tile
set tiles {}
foreach row $rows {
    set row_tiles {}
    foreach token $row {lappend row_tiles [tile $token]}
    lappend tiles $row_tiles
}

# place tiles left to right, each row on its bottom line
set row_count [llength $tiles]
set placed_tiles {}
set right_edge 0
foreach row_tiles $tiles {
    set x 0
    set previous ""
    set row {}
    foreach t $row_tiles {
        lassign [dict get $t box] x1 y1 x2 y2
        if {$previous ne ""} {
            set x [expr {$x + ("p" in [list $previous [dict get $t type]] ? 2.0 : 1.0)}]
        }
        dict set t cx [snap [expr {$x - $x1}]]
        set x [expr {$x + $x2 - $x1}]
        set previous [dict get $t type]
        lappend row $t
    }
    set right_edge [expr {max($right_edge, $x)}]
    lappend placed_tiles $row
}

# nets that enter each channel, from the row below (up) and the row above (down)
for {set c 0} {$c <= $row_count} {incr c} {
    set up_nets($c) {}
    set down_nets($c) {}
}
set r 0
foreach row $placed_tiles {
    foreach t $row {
        foreach stub [dict get $t stubs] {
            lassign $stub direction dx dy net
            if {$direction eq "up"} {
                lappend up_nets([expr {$r + 1}]) $net
            } else {
                lappend down_nets($r) $net
            }
        }
    }
    incr r
}

# interleave the halves of a sorted list, because neighbours such as eas and ear
# couple through long parallel tracks and cost CMFB phase margin
proc spread {names} {
    set half [expr {([llength $names] + 1) / 2}]
    set result {}
    foreach first [lrange $names 0 $half-1] second [lrange $names $half end] {
        lappend result $first
        if {$second ne ""} {lappend result $second}
    }
    return $result
}

# order tracks so that no stub from below passes one from above
for {set c 0} {$c <= $row_count} {incr c} {
    set ups [spread [lsort -unique $up_nets($c)]]
    set downs [spread [lsort -unique $down_nets($c)]]
    set order {}
    foreach net $ups {if {$net ni $downs} {lappend order $net}}
    foreach net $ups {if {$net in $downs} {lappend order $net}}
    foreach net $downs {if {$net ni $ups} {lappend order $net}}
    set tracks($c) $order
    foreach net $order {lappend channels_of($net) $c}
}

# stack rows and channels from the bottom
set y 0
for {set r 0} {$r <= $row_count} {incr r} {
    set channel_bottom($r) $y
    if {[llength $tracks($r)]} {
        set y [expr {$y + [llength $tracks($r)] * $track_pitch + 1.2}]
    }
    if {$r == $row_count} break
    set height 0
    foreach t [lindex $placed_tiles $r] {
        lassign [dict get $t box] x1 y1 x2 y2
        set height [expr {max($height, $y2 - $y1)}]
    }
    set row_bottom($r) $y
    set y [expr {$y + $height}]
}
set top_edge $y

proc track_y {channel net} {
    global tracks channel_bottom track_pitch
    set index [lsearch $tracks($channel) $net]
    return [snap [expr {$channel_bottom($channel) + 0.8 + $index * $track_pitch}]]
}

# spines for ports and for nets in more than one channel; the error
# amplifier's inner nets lie nearest the cell, because their capacitance to the
# supplies costs CMFB phase margin
set near {eas ear eat cms cmr c4e}
set spine_nets {}
set inner {}
foreach net [lsort [array names channels_of]] {
    if {$net ni $ports && $net ni $near && [llength [lsort -unique $channels_of($net)]] > 1} {
        lappend inner $net
    }
}
foreach net $near {
    if {[info exists channels_of($net)] && [llength [lsort -unique $channels_of($net)]] > 1} {
        lappend spine_nets $net
    }
}
lappend spine_nets {*}$ports {*}[spread $inner]
set spine_left [snap [expr {$right_edge + 3.0}]]
set index 0
foreach net $spine_nets {
    set spine_x($net) [snap [expr {$spine_left + $index * $spine_pitch}]]
    incr index
}

# series chains of the interleaved sense resistors, on their own metal
proc resistor_wiring {t cx cy} {
    global stripes_per_resistor
    set cell [dict get $t cell]
    lassign [dict get $cell bbox] x1 y1 x2 y2
    set last [expr {2 * $stripes_per_resistor + 1}]
    foreach end {R1 R2} {
        foreach stripe [list 0 $last] ring_x [list $x1 $x2] {
            lassign [dict get $cell ${end}_$stripe] x y
            rect metal1 [expr {$cx + min($x, $ring_x)}] [expr {$cy + $y - 0.15}] \
                [expr {$cx + max($x, $ring_x)}] [expr {$cy + $y + 0.15}]
            rect metal2 [expr {$cx + $x - 0.18}] [expr {$cy + $y - 0.25}] [expr {$cx + $x + 0.18}] [expr {$cy + $y + 0.25}]
        }
    }
    for {set k 0} {$k < $stripes_per_resistor - 1} {incr k} {
        set end [expr {$k % 2 == 0 ? "R1" : "R2"}]
        set out [expr {$k % 2 == 0 ? 1.0 : -1.0}]
        # first resistor on a metal2 staple out past the ends, second on a metal3 bar
        lassign [dict get $cell ${end}_[expr {2 * $k + 1}]] xa ya
        lassign [dict get $cell ${end}_[expr {2 * $k + 3}]] xb yb
        set ya [expr {$cy + $ya}]
        set yo [expr {$ya + $out}]
        rect metal2 [expr {$cx + $xa - 0.15}] [expr {min($ya, $yo) - 0.15}] [expr {$cx + $xa + 0.15}] [expr {max($ya, $yo) + 0.15}]
        rect metal2 [expr {$cx + $xb - 0.15}] [expr {min($ya, $yo) - 0.15}] [expr {$cx + $xb + 0.15}] [expr {max($ya, $yo) + 0.15}]
        rect metal2 [expr {$cx + $xa - 0.15}] [expr {$yo - 0.15}] [expr {$cx + $xb + 0.15}] [expr {$yo + 0.15}]
        lassign [dict get $cell ${end}_[expr {2 * $k + 2}]] xa ya
        lassign [dict get $cell ${end}_[expr {2 * $k + 4}]] xb yb
        square via2 [expr {$cx + $xa}] [expr {$cy + $ya}] 0.2
        square via2 [expr {$cx + $xb}] [expr {$cy + $yb}] 0.2
        rect metal3 [expr {$cx + $xa - 0.2}] [expr {$cy + $ya - 0.2}] [expr {$cx + $xb + 0.2}] [expr {$cy + $ya + 0.2}]
    }
}

# plate tabs below a capacitor, each ending on a via stack down to metal2
proc capacitor_wiring {t cx cy} {
    foreach stub [dict get $t stubs] {
        lassign $stub direction dx dy net kind
        set x [expr {$cx + $dx}]
        set y [expr {$cy + $dy}]
        if {$kind eq "plate"} {
            rect metal5 [expr {$x - 0.5}] [expr {$y - 0.4}] [expr {$x + 0.5}] [expr {$y + 1.7}]
        } else {
            rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 6.8}]
            square via5 $x $y 0.5
        }
        foreach via {via4 via3 via2} {square $via $x $y 0.2}
    }
}

# draw the cell
load gm_cell
set r 0
foreach row $placed_tiles {
    foreach t $row {
        lassign [dict get $t box] x1 y1 x2 y2
        set cx [dict get $t cx]
        set cy [snap [expr {$row_bottom($r) - $y1}]]
        box values ${cx}um ${cy}um ${cx}um ${cy}um
        getcell [dict get $t def] child 0 0
        switch [dict get $t kind] {
            resistor {resistor_wiring $t $cx $cy}
            capacitor {capacitor_wiring $t $cx $cy}
        }
        foreach stub [dict get $t stubs] {
            lassign $stub direction dx dy net kind
            set channel [expr {$direction eq "up" ? $r + 1 : $r}]
            set x [snap [expr {$cx + $dx}]]
            set y [snap [expr {$cy + $dy}]]
            set ty [track_y $channel $net]
            lappend stubs_in($channel) [list $x [expr {min($y, $ty)}] [expr {max($y, $ty)}] $net]
            lappend track_x($channel,$net) $x
            # body taps leave the guard ring on a short metal1 tab
            switch $kind {
                tap {
                    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.45}] [expr {$y + 0.15}]
                    square via1 $x $y 0.15
                }
                ringtap {
                    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.45}]
                    square via1 $x $y 0.15
                }
            }
            # stretch a short stub to the Metal2 minimum area (M2.d)
            set low [expr {min($y, $ty)}]
            set high [expr {max($y, $ty)}]
            if {$high - $low < 0.5} {
                set middle [expr {($low + $high) / 2.0}]
                set low [expr {$middle - 0.25}]
                set high [expr {$middle + 0.25}]
            }
            rect metal2 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
            square via2 $x $ty 0.2
        }
    }
    incr r
}

# every pair of stubs that share a channel
set stub_pairs {}
foreach channel [array names stubs_in] {
    set list $stubs_in($channel)
    for {set i 0} {$i < [llength $list]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $list]} {incr j} {
            lappend stub_pairs [list $channel [lindex $list $i] [lindex $list $j]]
        }
    }
}

# stop on two stubs of different nets that overlap
set clashes {}
foreach pair $stub_pairs {
    lassign $pair channel a b
    lassign $a xa la ha na
    lassign $b xb lb hb nb
    if {$na ne $nb && abs($xa - $xb) < 0.7 && $la < $hb + 0.4 && $lb < $ha + 0.4} {
        lappend clashes "channel $channel: $na and $nb at x $xa and $xb"
    }
}
if {[llength $clashes]} {
    error "stubs overlap:\n[join $clashes \n]"
}

# fill the notch between two stubs of one net that land side by side (M2.b)
foreach pair $stub_pairs {
    lassign $pair channel a b
    lassign $a xa la ha na
    lassign $b xb lb hb nb
    set gap [expr {abs($xa - $xb) - 0.3}]
    # stubs end 0.2 um past their track, on the via landing
    set low [expr {max($la, $lb) - 0.2}]
    set high [expr {min($ha, $hb) + 0.2}]
    if {$na eq $nb && $gap > 0 && $gap < 0.21 && $high > $low} {
        rect metal2 [expr {min($xa, $xb) + 0.15}] $low [expr {max($xa, $xb) - 0.15}] $high
    }
}

# tracks, and the spines that join them
foreach key [array names track_x] {
    lassign [split $key ,] channel net
    set xs $track_x($key)
    if {[info exists spine_x($net)]} {
        lappend xs $spine_x($net)
        lappend spine_y($net) [track_y $channel $net]
    }
    set ty [track_y $channel $net]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$ty - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$ty + 0.2}]
    # name each inner net on its first track, so that the extraction keeps the
    # schematic's name for benches that probe it (wakeup reads tail, vdl, c4a ...)
    if {$net ni $ports && ![info exists named($net)]} {
        set named($net) 1
        set lx [snap [tcl::mathfunc::min {*}$xs]]
        box values ${lx}um ${ty}um ${lx}um ${ty}um
        label $net c metal3
    }
}
foreach net $spine_nets {
    set x $spine_x($net)
    set ys $spine_y($net)
    set low [tcl::mathfunc::min {*}$ys]
    set high [expr {max([tcl::mathfunc::max {*}$ys], $low + 2.0)}]
    rect metal4 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    foreach y $ys {square via3 $x $y 0.2}
    if {$net in $ports} {
        rect metal4 [expr {$x - 0.2}] [expr {$low}] [expr {$x + 0.2}] [expr {$low + 0.4}]
        label $net c metal4
        select area label
        port make
    }
}

select top cell
puts "gm_cell: [llength $spine_nets] spines, [expr {round($spine_x([lindex $spine_nets end]) + 1)}] x [expr {round($top_edge)}] um"
save gm_cell
gds write gm_cell
quit -noprompt
