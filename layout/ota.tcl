# leotrim_ota, drawn from the kit's device generators (run by make layout)

# device sizes, as in ip/ota.spice and ip/trimdac.spice
# w is the schematic's width, drawn as nf fingers of w/nf. The load mirror, M6 and the four
# units of MB4 stay one finger each at the schematic's width, because the kit bins its models
# by finger width. MB4's 10.95 um and M7's 15.05 um fingers fall in one pfet bin.
array set size {
    pair      {w 60    l 2    nf 4}
    mirror    {w 14.4  l 6    nf 1}
    m6        {w 20    l 1.5  nf 1}
    m7        {w 60.2  l 2    nf 4}
    mb        {w 2     l 2    nf 1}
    mb4       {w 10.95 l 2    nf 1}
    finger    {w 1.2   l 2    nf 1}
    unit      {w 3.65  l 4.44 nf 1}
    logic_n   {w 0.5   l 0.15 nf 1}
    logic_p   {w 1     l 0.15 nf 1}
    switch    {w 1     l 0.15 nf 1}
    divider   {w 0.35  l 25}
    rz        {w 1.41  l 34}
    cc        {w 21    l 21}
}

set ports {vdd vss ibias ref06 ref09 vg out trim4 trim3 trim2 trim1 trim0}
set gds [expr {[info exists env(OTA_GDS)] ? $env(OTA_GDS) : "build/layout/leotrim_ota.gds"}]

# grid and pitches (um)
# 0.7 um tracks keep 0.36 um between a via2 pad and the next metal3 or metal2 track (0.3 and 0.14
# needed); the 0.8 um of the first drawing made the cell 0.033 mm2
set track_pitch 0.7
set gap 0.6
set run_gap 2.0

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc via1 {x y} { rect via1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}] }
proc via2 {x y} { rect via2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}] }
proc via3 {x y} { rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }

proc hwire {layer x1 x2 y half} {
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    rect $layer [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 half} {
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    rect $layer [expr {$x - $half}] [expr {$y1 - $half}] [expr {$x + $half}] [expr {$y2 + $half}]
}

# rows, bottom to top: {instance kind size nets ?fingers?}
# Mosfet nets are {d g s}; a resistor's are {top bottom}; the MIM's are {top bottom}.

# trim logic and bias
set logic_p {}
set logic_n {}
foreach bit {4 3 2 1 0} in {trim4 trim3 trim2 trim1 trim0} low {sign_b on3_b on2_b on1_b on0_b} \
        high {sign on3 on2 on1 on0} {
    lappend logic_p [list XMI${bit}AP pfet logic_p [list $low $in vdd]] [list XMI${bit}BP pfet logic_p [list $high $low vdd]]
    lappend logic_n [list XMI${bit}AN nfet logic_n [list $low $in vss]] [list XMI${bit}BN nfet logic_n [list $high $low vss]]
}
lappend logic_n {XMW1 nfet switch {gate_a sign_b tap1}} {XMW2 nfet switch {gate_b sign_b ref06}} \
    {XMW3 nfet switch {gate_a sign ref06}} {XMW4 nfet switch {gate_b sign tap1}}
foreach group {0 1 2 3} {
    lappend logic_n [list XMSA$group nfet switch [list gate_a$group on$group gate_a]] \
        [list XMRA$group nfet switch [list gate_a$group on${group}_b ref06]] \
        [list XMSB$group nfet switch [list gate_b$group on$group gate_b]] \
        [list XMRB$group nfet switch [list gate_b$group on${group}_b ref06]]
}
lappend logic_n {XMB0A nfet mb {ibias ibias vss}} {XMB0B nfet mb {ibias ibias vss}} \
    {XMB1 nfet mb {tailbias ibias vss}} {XMB3A nfet mb {pbias ibias vss}} {XMB3B nfet mb {pbias ibias vss}}
# nfet logic and bias, then the pfet halves of the inverters, in one row: together they are
# narrower than the tail rows, and a row of their own cost 0.003 mm2
set rows [list [concat $logic_n $logic_p]]

# tail, diode and unit tails: equal fingers, dummies at the row ends
lappend rows {
    {XDT1 pfet finger {vdd vdd vdd}}
    {XMTA pfet finger {tail tailbias vdd} 36}
    {XMD pfet finger {tailbias tailbias vdd} 18}
    {XDT2 pfet finger {vdd vdd vdd}}
}
lappend rows {
    {XDT3 pfet finger {vdd vdd vdd}}
    {XMTB pfet finger {tail tailbias vdd} 36}
    {XMT3 pfet finger {source3 tailbias vdd} 8}
    {XMT2 pfet finger {source2 tailbias vdd} 4}
    {XMT1 pfet finger {source1 tailbias vdd} 2}
    {XMT0 pfet finger {source0 tailbias vdd} 1}
    {XDT4 pfet finger {vdd vdd vdd}}
}

# input pair, cross-quad: A (vg, mirror) and B (ref06, stage1) diagonal, then half of M7
# and its diode in each row, in the space the short pair leaves
lappend rows {
    {XDQ1 lvt pair {vdd vdd vdd} 1}
    {XMI1 lvt pair {mirror vg tail}}
    {XMI2 lvt pair {stage1 ref06 tail}}
    {XDQ2 lvt pair {vdd vdd vdd} 1}
    {XM7A pfet m7 {out pbias vdd}} {XM7B pfet m7 {out pbias vdd}}
    {XMB4A pfet mb4 {pbias pbias vdd}} {XMB4B pfet mb4 {pbias pbias vdd}}
}
lappend rows {
    {XDQ3 lvt pair {vdd vdd vdd} 1}
    {XMI3 lvt pair {stage1 ref06 tail}}
    {XMI4 lvt pair {mirror vg tail}}
    {XDQ4 lvt pair {vdd vdd vdd} 1}
    {XM7C pfet m7 {out pbias vdd}} {XM7D pfet m7 {out pbias vdd}}
    {XMB4C pfet mb4 {pbias pbias vdd}} {XMB4D pfet mb4 {pbias pbias vdd}}
}

# trim units: a group of k units is k repeated units, the A side in one row and the
# B side right above it, so that the mirror and stage1 buses each run along one row only
foreach side {A B} drain {mirror stage1} gate {gate_a gate_b} {
    set row [list [list XDU${side}1 lvt unit {vdd vdd vdd}]]
    set count 0
    foreach group {3 2 3 1 3 2 3 0 3 2 3 1 3 2 3} {
        incr count
        lappend row [list XM${side}${group}_$count lvt unit [list $drain $gate$group source$group]]
    }
    lappend row [list XDU${side}2 lvt unit {vdd vdd vdd}]
    lappend rows $row
}

# load mirror between dummies, M6, Rz and Cc, then the trim divider from ref09 to ref06
set row {}
foreach name {XDML1 XML1 XML2 XDML2} nets {
    {vss vss vss} {mirror mirror vss} {stage1 mirror vss} {vss vss vss}
} {
    lappend row [list $name nfet mirror $nets 1]
}
lappend row {XM6 nfet m6 {out stage1 vss}} {XRZ res rz {stage1 comp}} {XCC mim cc {comp out}}
for {set i 15} {$i >= 1} {incr i -1} {
    set upper [expr {$i == 15 ? "ref09" : "tap$i"}]
    set lower [expr {$i == 1 ? "ref06" : "tap[expr {$i - 1}]"}]
    lappend row [list XRD$i divider divider [list $upper $lower]]
}
lappend rows $row

# ---- nets that run between channels, and ports, get a vertical trunk on the left

set row_index 0
foreach row $rows {
    foreach device $row {
        foreach net [lindex $device 3] { dict lappend net_rows $net $row_index }
    }
    foreach device $row {
        set kind [lindex $device 1]
        if {$kind in {nfet res divider}} { dict lappend net_rows vss $row_index }
        if {$kind in {pfet lvt}} { dict lappend net_rows vdd $row_index }
    }
    incr row_index
}
set trunks {}
dict for {net list} $net_rows {
    if {[llength [lsort -unique $list]] > 1 || $net in $ports} { lappend trunks $net }
}
# the loop's own nodes nearest the devices, to keep their tracks short, with the
# supplies between the mirror and stage1 tracks
set near {tail vg ref06 vdd mirror vss stage1 out}
set far {}
foreach net [lsort $trunks] { if {$net ni $near} { lappend far $net } }
set trunks [concat $far [lmap net $near {expr {$net in $trunks ? $net : ""}}]]
set trunks [lsearch -all -inline -not $trunks ""]
set trunk_x {}
set x 0.5
foreach net $trunks {
    dict set trunk_x $net $x
    set x [expr {$x + $track_pitch}]
}
set x_start [expr {$x + 1.5}]

# ---- generate and place every device in its row, bottoms at y = 0

load leotrim_ota -silent
drc off
units microns
box 0 0 0 0

proc generate {name kind key fingers x y} {
    global size
    array set p $size($key)
    switch $kind {
        nfet { set model sky130_fd_pr__nfet_01v8 }
        pfet { set model sky130_fd_pr__pfet_01v8 }
        lvt  { set model sky130_fd_pr__pfet_01v8_lvt }
        res - divider {
            set model sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $p(w)]]
            box ${x}um ${y}um ${x}um ${y}um
            magic::gencell sky130::$model $name w $p(w) l $p(l) guard 1 viagb 100
            return
        }
        mim {
            box ${x}um ${y}um ${x}um ${y}um
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $p(w) l $p(l)
            return
        }
    }
    set nf [expr {$fingers eq "" ? $p(nf) : $fingers}]
    set w [expr {$p(w) / $p(nf)}]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$model $name w $w l $p(l) nf $nf guard 1 viagb 100
}

proc ring_net {kind} {
    if {$kind in {pfet lvt}} { return vdd }
    if {$kind in {nfet res divider}} { return vss }
    return ""
}

set placed {}
set row_height {}
foreach row $rows {
    set x $x_start
    set previous ""
    set height 0
    foreach device $row {
        lassign $device name kind key nets fingers
        generate $name $kind $key $fingers [on_grid $x] [expr {-100.0 * ([llength $row_height] + 1)}]
        set group [expr {$kind eq "lvt" ? "pfet" : ($kind eq "divider" ? "res" : $kind)}]
        if {$group ne $previous} {
            set x [expr {$x + ($previous eq "" ? 1.2 : $run_gap + 1.2)}]
        }
        set previous $group
        select cell $name
        move to [on_grid $x]um [expr {-100.0 * ([llength $row_height] + 1)}]um
        select cell $name
        lassign [box values] x1 y1 x2 y2
        dict set placed $name [list $x1 $x2 [expr {$y2 - $y1}]]
        set height [expr {max($height, $y2 - $y1)}]
        set x [expr {$x2 + $::gap}]
    }
    lappend row_height $height
}

# ---- terminals: where each net leaves its device, upwards on metal3

# The generator centres a device on its cell; strips alternate source (even) and drain
# (odd), and the gate contacts sit 0.16 to 0.39 um above the diffusion.
proc mos_terminals {name kind key fingers nets y0} {
    global size placed
    array set p $size($key)
    set nf [expr {$fingers eq "" ? $p(nf) : $fingers}]
    set w [expr {$p(w) / $p(nf)}]
    lassign [dict get $placed $name] x1 x2 height
    lassign $nets drain gate source
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {$y0 + $height / 2.0}]
    set pitch [expr {$p(l) + 0.29}]
    set low [expr {$cy - $w / 2.0 + 0.16}]
    set high [expr {$cy + $w / 2.0 - 0.16}]
    set x_source [expr {$x1 + 0.2}]
    set x_drain [expr {$x2 - 0.2}]
    set source_end $x_source
    set drain_end $x_drain
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        if {$k % 2 == 0} {
            via1 $xs $low
            set source_end [expr {max($source_end, $xs)}]
        } else {
            via1 $xs $high
            set drain_end [expr {min($drain_end, $xs)}]
        }
    }
    rect metal2 [expr {$x_source - 0.185}] [expr {$low - 0.16}] [expr {$source_end + 0.13}] [expr {$low + 0.16}]
    rect metal2 [expr {$drain_end - 0.13}] [expr {$high - 0.16}] [expr {$x_drain + 0.185}] [expr {$high + 0.16}]
    set half [expr {max($nf * $pitch / 2.0 - 0.145, 0.2)}]
    set top [expr {$cy + $w / 2.0}]
    set bottom [expr {$cy - $w / 2.0}]
    rect metal1 [expr {$cx - $half}] [expr {$top + 0.2}] [expr {$cx + $half}] [expr {$top + 0.52}]
    rect metal1 [expr {$cx - $half}] [expr {$bottom - 0.52}] [expr {$cx + $half}] [expr {$bottom - 0.2}]
    via1 $cx [expr {$top + 0.36}]
    return [list [list $source $x_source $low] [list $gate $cx [expr {$top + 0.36}]] [list $drain $x_drain $high]]
}

proc res_terminals {name key nets y0 {bottom_drop 1} {top_drop 1}} {
    global size placed
    array set p $size($key)
    lassign [dict get $placed $name] x1 x2 height
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {$y0 + $height / 2.0}]
    set top [expr {$cy + $p(l) / 2.0 + 1.0}]
    set bottom [expr {$cy - $p(l) / 2.0 - 1.0}]
    set result {}
    if {$top_drop} {
        via1 $cx $top
        lappend result [list [lindex $nets 0] $cx $top]
    }
    if {$bottom_drop} {
        via1 $cx $bottom
        hwire metal2 $cx [expr {$cx + 0.8}] $bottom 0.16
        lappend result [list [lindex $nets 1] [expr {$cx + 0.8}] $bottom]
    }
    return $result
}

# ---- rows and channels

set y 1.0
set row_index 0
set channel_nets {}
foreach row $rows height $row_height {
    set drops {}
    set mim_drops {}

    # the MIM keeps 1.34 um from unrelated metal3, so its row stands clear of the channel's vias below
    if {[lsearch -index 1 $row mim] >= 0} { set y [expr {$y + 1.0}] }

    # devices to their final height
    foreach device $row {
        set name [lindex $device 0]
        lassign [dict get $placed $name] x1 x2
        select cell $name
        move to [on_grid $x1]um [on_grid $y]um
    }

    # body ties: one metal1 bar along the ring bottoms of each run, one drop at its left end
    set runs {}
    foreach device $row {
        lassign $device name kind
        set net [ring_net $kind]
        if {$net eq ""} { continue }
        lassign [dict get $placed $name] x1 x2
        set offset [expr {$kind in {pfet lvt} ? 0.15 : 0.095}]
        if {[llength $runs] && [lindex $runs end 0] eq "$net$offset" && [lindex $runs end 4]} {
            lset runs end 2 $x2
        } else {
            lappend runs [list "$net$offset" $x1 $x2 $offset 1 $net $kind]
        }
    }
    foreach run $runs {
        lassign $run tag x1 x2 offset open net kind
        set bar [expr {$y + $offset + 0.115}]
        rect metal1 [expr {$x1 - 0.8}] [expr {$bar - 0.115}] $x2 [expr {$bar + 0.115}]
        via1 [expr {$x1 - 0.6}] $bar
        lappend drops [list $net [expr {$x1 - 0.6}] $bar]
        if {$net eq "vdd"} {
            rect nwell [expr {$x1 - 1.2}] $y $x2 [expr {$y + $height}]
        }
    }

    # device terminals
    set chain {}
    foreach device $row {
        lassign $device name kind key nets fingers
        switch $kind {
            nfet - pfet - lvt {
                lappend drops {*}[mos_terminals $name $kind $key $fingers $nets $y]
            }
            res {
                lappend drops {*}[res_terminals $name $key $nets $y]
            }
            divider {
                lappend chain $device
            }
            mim {
                lassign [dict get $placed $name] x1 x2 h
                set cx [expr {($x1 + $x2) / 2.0}]
                set cy [expr {$y + $h / 2.0}]
                lappend mim_drops [list [lindex $nets 0] [expr {$cx - 4}] [expr {$cy + 5}] metal4]
                lappend drops [list [lindex $nets 1] [expr {$cx + 4}] [expr {$cy + 5}] plate]
            }
        }
    }

    # divider: neighbours share a pad, tops and bottoms in turn
    set last [expr {[llength $chain] - 1}]
    for {set i 0} {$i <= $last} {incr i} {
        lassign [lindex $chain $i] name kind key nets
        set top_drop [expr {$i == 0 || $i == $last}]
        set bottom_drop [expr {$i == $last}]
        if {$i % 2} { set nets [lreverse $nets] }
        lappend drops {*}[res_terminals $name $key $nets $y $bottom_drop $top_drop]
        if {$i < $last} {
            lassign [dict get $placed $name] x1 x2 h
            lassign [dict get $placed [lindex $chain [expr {$i + 1}] 0]] n1 n2
            set cy [expr {$y + $h / 2.0}]
            set length [dict get $size(divider) l]
            set pad [expr {$i % 2 ? $cy + $length / 2.0 + 1.0 : $cy - $length / 2.0 - 1.0}]
            hwire metal1 [expr {($x1 + $x2) / 2.0}] [expr {($n1 + $n2) / 2.0}] $pad 0.16
        }
    }

    # tracks: one interval a net, packed left to right
    set spans {}
    foreach drop [concat $drops $mim_drops] {
        lassign $drop net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] lo hi
            dict set spans $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    dict for {net span} $spans {
        if {[dict exists $trunk_x $net]} {
            dict set spans $net [list [dict get $trunk_x $net] [lindex $span 1]]
        }
    }
    set order [lsort -real -index 1 [lmap {net span} $spans {list $net [lindex $span 0] [lindex $span 1]}]]
    set track_end {}
    set track_of {}
    foreach item $order {
        lassign $item net lo hi
        set chosen -1
        for {set t 0} {$t < [llength $track_end]} {incr t} {
            if {[lindex $track_end $t] + 0.9 < $lo} { set chosen $t; break }
        }
        if {$chosen < 0} {
            lappend track_end $hi
            set chosen [expr {[llength $track_end] - 1}]
        } else {
            lset track_end $chosen $hi
        }
        dict set track_of $net $chosen
    }
    set base [expr {$y + $height + 1.0}]
    foreach item $order {
        lassign $item net lo hi
        set ty [expr {$base + [dict get $track_of $net] * $track_pitch}]
        hwire metal2 $lo $hi $ty 0.15
        dict lappend channel_nets $net $ty
    }
    foreach drop $drops {
        lassign $drop net x from plate
        set ty [expr {$base + [dict get $track_of $net] * $track_pitch}]
        if {$plate eq ""} { via2 $x $from }
        vwire metal3 $x [expr {min($from, $ty - 0.5)}] $ty 0.15
        via2 $x $ty
    }
    foreach drop $mim_drops {
        lassign $drop net x from
        set ty [expr {$base + [dict get $track_of $net] * $track_pitch}]
        vwire metal4 $x $from $ty 0.2
        via3 $x $ty
        via2 $x $ty
        vwire metal3 $x [expr {$ty - 0.3}] [expr {$ty + 0.3}] 0.2
    }
    set y [expr {$base + [llength $track_end] * $track_pitch + 0.6}]
    incr row_index
}

# ---- trunks and port labels

foreach net $trunks {
    set x [dict get $trunk_x $net]
    set levels [lsort -real [dict get $channel_nets $net]]
    vwire metal3 $x [expr {[lindex $levels 0] - 0.4}] [expr {[lindex $levels end] + 0.4}] 0.15
    foreach level $levels { via2 $x $level }
    if {$net in $ports} {
        set level [lindex $levels end]
        box [on_grid [expr {$x - 0.15}]]um [on_grid [expr {$level - 0.15}]]um [on_grid [expr {$x + 0.15}]]um [on_grid [expr {$level + 0.15}]]um
        label $net c metal3
        port make [expr {[lsearch $ports $net] + 1}]
    }
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "leotrim_ota: %.1f x %.1f um, %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
gds write $gds
quit -noprompt
