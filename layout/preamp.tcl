# DEVICES
# Fets are name, drain, gate, source, w, l and fingers, where w is one finger's width as the
# gencell takes it. Resistors are name, two ends, w, l and the count of straight segments in series.
# Capacitors are name, top plate, bottom plate, w and l.

set ports {IN G_H0 G_H1 G_H2 G_H3 IB FILT_H BIAS_EN_H IF IS VDDA VSSA}

# Mirror array in one common-centroid row, a dummy at each end
foreach {first last net} {1 8 X 9 16 CU 17 24 C3 25 28 C2 29 30 C1 31 31 C0} {
    for {set k $first} {$k <= $last} {incr k} { lappend pool($net) MU$k }
}
set side {C1 C2 X CU C3 C2 X CU C3 X CU C3 X CU C3}
set left {}
set right {}
foreach net $side {
    lappend left [lindex $pool($net) 0]
    lappend right [lindex $pool($net) 1]
    set pool($net) [lrange $pool($net) 2 end]
}
set order [concat [lreverse $left] $pool(C0) $right]
set array [list [list MUDL VDDA VDDA VDDA 5 1 2]]
foreach name $order {
    set k [string range $name 2 end]
    set net [expr {$k <= 8 ? "X" : $k <= 16 ? "CU" : $k <= 24 ? "C3" : $k <= 28 ? "C2" : $k <= 30 ? "C1" : "C0"}]
    lappend array [list $name $net Y VDDA 5 1 2]
}
lappend array [list MUDR VDDA VDDA VDDA 5 1 2]

# Cascodes over the array
set cascodes {
    {MCU D1 VBCF CU 20 0.4 20}
    {MC3 D1 GC3 C3 20 0.4 20}
    {MC2 D1 GC2 C2 20 0.4 10}
    {MC1 D1 GC1 C1 20 0.4 5}
    {MC0 D1 GC0 C0 10 0.4 5}
}

# N1, its copies and the pedestal sink units, interdigitated under the array
set sinks {
    {MNDL VSSA VSSA VSSA 5 1 2}
    {MFA IF D1 VSSA 5 1 2}
    {MN1A D1 D1 VSSA 5 1 2}
    {MS IS D1 VSSA 5 1 2}
    {MN1B D1 D1 VSSA 5 1 2}
    {MFB IF D1 VSSA 5 1 2}
    {MNDR VSSA VSSA VSSA 5 1 2}
    {MP3 PD3 VBN SP3 10 4 6}
    {MP1 PD1 VBN SP1 8 4 2}
    {MPU D1 VBN SPU 10 4 4}
    {MP0 PD0 VBN SP0 8 4 1}
    {MP2 PD2 VBN SP2 10 4 3}
    {MPS3 D1 G_H3 PD3 15 0.45 1}
    {MPS2 D1 G_H2 PD2 7 0.45 1}
    {MPS1 D1 G_H1 PD1 4 0.45 1}
    {MPS0 D1 G_H0 PD0 2 0.45 1}
}
set sink_resistors {
    {RPU SPU VSSA 3 40 1}
    {RP3 SP3 VSSA 4 36 1}
    {RP2 SP2 VSSA 2 36 1}
    {RP1 SP1 VSSA 1 37 1}
    {RP0 SP0 VSSA 0.5 37 1}
}

# BIAS GROUP
# Input loop device, gate replica, filters, clamp, gate switches and the bias sink
set bias_pmos {
    {X {{M2 Y VB2F X 10 0.4 30}}}
    {VR {{MR2 VB2 VB2 VR 10 0.4 8}}}
    {VDDA {
        {MRP VR VR VDDA 5 1 32}
        {MCLAMP IN BIAS_EN_H VDDA 2 0.4 1}
        {MSLB VB2 BIAS_EN_H VDDA 1 0.4 1}
        {MSLR VR BIAS_EN_H VDDA 1 0.4 1}
        {MSLG0 GC0 BIAS_EN_H VDDA 1 0.4 1}
        {MSLG1 GC1 BIAS_EN_H VDDA 1 0.4 1}
        {MSLG2 GC2 BIAS_EN_H VDDA 1 0.4 1}
        {MSLG3 GC3 BIAS_EN_H VDDA 1 0.4 1}
        {MSLY Y BIAS_EN_H VDDA 1 0.4 1}
        {MSLCU CU BIAS_EN_H VDDA 1 0.4 1}
        {MSLC3 C3 BIAS_EN_H VDDA 1 0.4 1}
        {MSLC2 C2 BIAS_EN_H VDDA 1 0.4 1}
        {MSLC1 C1 BIAS_EN_H VDDA 1 0.4 1}
        {MSLC0 C0 BIAS_EN_H VDDA 1 0.4 1}
        {MENP ENB BIAS_EN_H VDDA 1 0.4 1}
        {MBYP2 VB2 FILT_H VB2F 4 0.4 1}
        {MBYP3 VBC FILT_H VBCF 4 0.4 1}
        {MINVP FILTB FILT_H VDDA 1 0.4 1}
        {MOFF0 GC0 G_H0 VDDA 1 0.4 1}
        {MOFF1 GC1 G_H1 VDDA 1 0.4 1}
        {MOFF2 GC2 G_H2 VDDA 1 0.4 1}
        {MOFF3 GC3 G_H3 VDDA 1 0.4 1}
    }}
}
set bias_nmos {
    {MSY Y VBN SY 10 4 6}
    {MRS VBC VBN SR 8 4 2}
    {MB IB IB SB 8 4 2}
    {MBYP IB FILTB VBN 2 0.45 1}
    {MBYPN VBC FILTB VBCF 2 0.45 1}
    {MINVN FILTB FILT_H VSSA 0.5 0.45 1}
    {MENN ENB BIAS_EN_H VSSA 0.5 0.45 1}
    {MSLD D1 ENB VSSA 1 0.45 1}
    {MSW0 GC0 G_H0 VBCF 2 0.45 1}
    {MSW1 GC1 G_H1 VBCF 2 0.45 1}
    {MSW2 GC2 G_H2 VBCF 2 0.45 1}
    {MSW3 GC3 G_H3 VBCF 2 0.45 1}
}
set bias_resistors {
    {RIN IN X 2 0.9 1}
    {RSY SY VSSA 4 36 1}
    {RB SB VSSA 2 67 2}
    {RRS SR VSSA 2 67 2}
    {RRC VB2 VBC 2 85 2}
}
set filter_resistors {
    {RF IB VBN 0.5 385 10}
    {RB2 VB2 VB2F 0.5 385 10}
    {RBC VBC VBCF 0.5 385 10}
}
set capacitors {
    {CF VBN VSSA 36 36}
    {CB2 VB2F VSSA 36 36}
    {CBC VBCF VSSA 36 36}
}

# GEOMETRY
set grid 0.005
set track_width 0.4
set supply_width 1.2
set track_space 0.6
set riser_pitch 0.6
set ring_width 1.0
set ring_gap 1.0
set device_gap 1.2
set channel_margin 1.0

proc snap {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

# Square contact centred on a point
proc cut {layer x y {size 0.3}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc width_of {net} {
    global supply_width track_width
    return [expr {$net in {VDDA VSSA} ? $supply_width : $track_width}]
}

# Centre of a label in a placed instance
proc spot {inst label} {
    box 0 0 0 0
    findlabel $inst/$label
    set where [box values]
    if {[lindex $where 2] == 0 && [lindex $where 3] == 0} {
        error "no label $label in $inst"
    }
    return [list [expr {([lindex $where 0] + [lindex $where 2]) / 2.0}] [expr {([lindex $where 1] + [lindex $where 3]) / 2.0}]]
}

proc extent {inst} {
    select cell $inst
    set found [box values]
    select clear
    return $found
}

proc generate {kind inst x y args} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::$kind $inst {*}$args
    select clear
    return [extent $inst]
}

# Terminals waiting for their tracks: net x y way layer. way is down or up.
set ends {}
proc reach {net x y way {layer metal2}} {
    global ends
    lappend ends [list $net $x $y $way $layer]
}

# ROWS

# One fet. Diffusion columns go down, the gate strap goes up from the first finger.
proc fet {type spec x y} {
    lassign $spec inst drain gate source w l fingers
    set box [generate $type $inst $x $y w $w l $l nf $fingers topc 1 botc 0]
    # A single finger's labels carry no numbers.
    set tag [expr {$fingers == 1 ? {D S G G} : [list D0 S1 G0 G[expr {$fingers - 1}]]}]
    lassign [spot $inst [lindex $tag 0]] x0 yc
    set pitch [expr {[lindex [spot $inst [lindex $tag 1]] 0] - $x0}]
    for {set k 0} {$k <= $fingers} {incr k} {
        reach [expr {$k % 2 ? $source : $drain}] [expr {$x0 + $k * $pitch}] $yc down
    }
    lassign [spot $inst [lindex $tag 2]] gx gy
    set last [lindex [spot $inst [lindex $tag 3]] 0]
    rect metal1 [expr {$gx - 0.1}] [expr {$gy - 0.1}] [expr {$last + 0.1}] [expr {$gy + 0.1}]
    # Each gate pad's own Metal2 is under the minimum area (M2.d), so every pad gets a stub.
    for {set k 0} {$k < $fingers} {incr k} {
        set pad [expr {$gx + $k * $pitch}]
        rect metal2 [expr {$pad - 0.15}] $gy [expr {$pad + 0.15}] [expr {$gy + 0.5}]
    }
    reach $gate $gx $gy up
    return $box
}

# Straight segments in series, joined head to head and foot to foot
proc resistor {spec x y} {
    lassign $spec inst first second w l segments
    set length [snap [expr {double($l) / $segments}]]
    set low 1e9
    set high -1e9
    set right $x
    set previous {}
    for {set k 0} {$k < $segments} {incr k} {
        set name [expr {$segments == 1 ? $inst : "${inst}_$k"}]
        lassign [generate rppd $name $right $y w $w l $length bar 0 guard 0] llx lly urx ury
        set head [spot $name R1]
        set foot [spot $name R2]
        rect metal2 [expr {[lindex $head 0] - 0.15}] [lindex $head 1] [expr {[lindex $head 0] + 0.15}] [expr {[lindex $head 1] + 0.5}]
        rect metal2 [expr {[lindex $foot 0] - 0.15}] [lindex $foot 1] [expr {[lindex $foot 0] + 0.15}] [expr {[lindex $foot 1] - 0.5}]
        if {$k == 0} {
            reach $first {*}$foot down
        } elseif {$k % 2} {
            rect metal1 [expr {[lindex $previous 0] - 0.2}] [expr {[lindex $head 1] - 0.2}] [expr {[lindex $head 0] + 0.2}] [expr {[lindex $head 1] + 0.2}]
        } else {
            rect metal1 [expr {[lindex $previous 0] - 0.2}] [expr {[lindex $foot 1] - 0.2}] [expr {[lindex $foot 0] + 0.2}] [expr {[lindex $foot 1] + 0.2}]
        }
        set previous [expr {$k % 2 ? $foot : $head}]
        set low [expr {min($low, $lly)}]
        set high [expr {max($high, $ury)}]
        set right [expr {$urx + 1.0}]
    }
    if {$segments % 2} {
        reach $second {*}$head up
    } else {
        reach $second {*}$foot down
    }
    return [list $x $low [expr {$right - 1.0}] $high]
}

# MIM capacitor. Both plates are taken down on Metal4, the top plate through a TopMetal1 strap.
proc capacitor {spec x y} {
    lassign $spec inst top bottom w l
    lassign [generate cap_cmim $inst $x $y w $w l $l wmax $w lmax $l] llx lly urx ury
    set middle [expr {($llx + $urx) / 2.0}]
    rect metal6 [expr {$middle - 1.3}] [expr {$lly - 4.6}] [expr {$middle + 1.3}] [expr {$lly + 4.0}]
    rect metal5 [expr {$middle - 0.9}] [expr {$lly - 5.2}] [expr {$middle + 0.9}] [expr {$lly - 2.2}]
    cut via5 $middle [expr {$lly - 3.1}] 1.2
    cut via4 $middle [expr {$lly - 4.8}] 0.4
    reach $top $middle [expr {$lly - 4.8}] down metal4
    set tab [expr {$llx + 3.0}]
    rect metal5 [expr {$tab - 0.6}] [expr {$lly - 2.2}] [expr {$tab + 0.6}] [expr {$lly + 1.0}]
    cut via4 $tab [expr {$lly - 1.8}] 0.4
    reach $bottom $tab [expr {$lly - 1.8}] down metal4
    return [list $llx [expr {$lly - 5.2}] $urx $ury]
}

# Tap ring with its tap taken down on Metal2 from the lower left corner
proc ring {kind net llx lly urx ury} {
    global ring_width
    set diff [dict get {n hvnsubdiff p hvpsubdiff r psubdiff} $kind]
    set contact [dict get {n hvnsubdiffcont p hvpsubdiffcont r psubdiffcont} $kind]
    set inner [list [expr {$llx + $ring_width}] [expr {$lly + $ring_width}] [expr {$urx - $ring_width}] [expr {$ury - $ring_width}]]
    lassign $inner ilx ily iux iuy
    foreach {x1 y1 x2 y2} [list $llx $lly $urx $ily  $llx $iuy $urx $ury  $llx $ily $ilx $iuy  $iux $ily $urx $iuy] {
        rect $diff $x1 $y1 $x2 $y2
    }
    set half 0.18
    set middle [expr {$ring_width / 2.0}]
    rect $contact [expr {$ilx + 0.2}] [expr {$lly + $middle - $half}] [expr {$iux - 0.2}] [expr {$lly + $middle + $half}]
    rect $contact [expr {$ilx + 0.2}] [expr {$ury - $middle - $half}] [expr {$iux - 0.2}] [expr {$ury - $middle + $half}]
    rect $contact [expr {$llx + $middle - $half}] [expr {$ily + 0.2}] [expr {$llx + $middle + $half}] [expr {$iuy - 0.2}]
    rect $contact [expr {$urx - $middle - $half}] [expr {$ily + 0.2}] [expr {$urx - $middle + $half}] [expr {$iuy - 0.2}]
    foreach {x1 y1 x2 y2} [list $llx $lly $urx $ily  $llx $iuy $urx $ury  $llx $ily $ilx $iuy  $iux $ily $urx $iuy] {
        rect metal1 $x1 $y1 $x2 $y2
    }
    cut via1 [expr {$llx + $middle}] [expr {$lly + $middle}]
    reach $net [expr {$llx + $middle}] [expr {$lly + $middle}] down
    if {$kind eq "n"} {
        rect nwell [expr {$llx - 0.8}] [expr {$lly - 0.8}] [expr {$urx + 0.8}] [expr {$ury + 0.8}]
    }
}

# A row of groups, each group in its own ring. Returns the top of the row.
proc row {kind groups x y} {
    global ring_width ring_gap device_gap
    set inside [expr {$y + $ring_width + $ring_gap}]
    set top $inside
    set left $x
    foreach group $groups {
        lassign $group bulk parts
        set start [expr {$left + $ring_width + $ring_gap}]
        set right $start
        foreach part $parts {
            switch $kind {
                n { set box [fet sg13_hv_pmos $part $right $inside] }
                p { set box [fet sg13_hv_nmos $part $right $inside] }
                r { set box [resistor $part $right $inside] }
            }
            set right [expr {[lindex $box 2] + $device_gap}]
            set top [expr {max($top, [lindex $box 3])}]
        }
        lappend spans [list $bulk $left [expr {$right - $device_gap + $ring_gap + $ring_width}]]
        set left [expr {$right - $device_gap + $ring_gap + $ring_width + 4.0}]
    }
    set top [expr {$top + $ring_gap + $ring_width}]
    foreach span $spans {
        lassign $span bulk llx urx
        ring $kind $bulk $llx $y $urx $top
    }
    return $top
}

# CHANNELS
# Drains, sources and ring taps go down on Metal2 into the channel under their row, gates and
# resistor heads up into the channel over it. A channel holds one Metal3 track a net.

proc channel_height {nets} {
    global track_space channel_margin
    set height [expr {2 * $channel_margin - $track_space}]
    foreach net $nets { set height [expr {$height + [width_of $net] + $track_space}] }
    return $height
}

proc nets_of {ends} {
    set nets {}
    foreach end $ends { lappend nets [lindex $end 0] }
    return [lsort -unique $nets]
}

# Tracks from the channel's bottom: first those of the row below, then those of the row above
proc channel {bottom below above} {
    global track_space channel_margin tracks
    set y [expr {$bottom + $channel_margin}]
    foreach ends [list $below $above] {
        foreach net [nets_of $ends] {
            set w [width_of $net]
            set middle [expr {$y + $w / 2.0}]
            set low 1e9
            set high -1e9
            foreach end $ends {
                lassign $end name x from way layer
                if {$name ne $net} continue
                set via [expr {$layer eq "metal2" ? "via2" : "via3"}]
                rect $layer [expr {$x - 0.15}] $from [expr {$x + 0.15}] $middle
                cut $via $x $middle
                set low [expr {min($low, $x - 0.3)}]
                set high [expr {max($high, $x + 0.3)}]
            }
            lappend tracks($net) [list $low $high $middle]
            set y [expr {$y + $w + $track_space}]
        }
    }
}

# The nets that a row will take down into the channel under it, read from its list
proc downward {kind groups} {
    set nets {}
    foreach group $groups {
        lassign $group bulk parts
        if {$bulk ne ""} { lappend nets $bulk }
        foreach part $parts {
            switch $kind {
                n - p { lappend nets [lindex $part 1] [lindex $part 3] }
                r {
                    lappend nets [lindex $part 1]
                    if {[lindex $part 5] % 2 == 0} { lappend nets [lindex $part 2] }
                }
                c { lappend nets [lindex $part 1] [lindex $part 2] }
            }
        }
    }
    return [lsort -unique $nets]
}

# Place a row over the channel that its list and the row below call for, then draw the channel
proc stack {kind groups} {
    global y x0 ends
    set below $ends
    set ends {}
    set base [expr {$y + [channel_height [concat [nets_of $below] [downward $kind $groups]]]}]
    if {$kind eq "c"} {
        set left $x0
        foreach part [lindex $groups 0 1] {
            set box [capacitor $part $left [expr {$base + 5.2}]]
            set left [expr {[lindex $box 2] + 4.0}]
        }
        set top [lindex $box 3]
    } else {
        set top [row $kind $groups $x0 $base]
    }
    set above {}
    set next {}
    foreach end $ends {
        if {[lindex $end 3] eq "down"} { lappend above $end } else { lappend next $end }
    }
    channel $y $below $above
    set ends $next
    set y $top
}

# PLACEMENT
load preamp
select top cell
erase *
set x0 40.0
set y 0.0

stack p [list [list VSSA $sinks]]
stack n [list [list VDDA $array]]
stack n [list [list VDDA $cascodes]]
stack r [list [list VSSA $sink_resistors]]

# BIAS GROUP
stack n $bias_pmos
stack p [list [list VSSA $bias_nmos]]
stack r [list [list VSSA $bias_resistors]]
stack r [list [list VSSA $filter_resistors]]
stack c [list [list {} $capacitors]]

# RISERS
# A net that meets several channels, or is a port, gets a Metal4 riser left of the rows
set riser [expr {$x0 - 2.0}]
foreach net [lsort [array names tracks]] {
    if {[llength $tracks($net)] < 2 && $net ni $ports} continue
    set w [expr {[width_of $net] + 0.1}]
    set riser [expr {$riser - $w}]
    set low 1e9
    set high -1e9
    foreach track $tracks($net) {
        lassign $track left right middle
        set half [expr {[width_of $net] / 2.0}]
        rect metal3 $riser [expr {$middle - $half}] $right [expr {$middle + $half}]
        cut via3 [expr {$riser + $w / 2.0}] $middle
        set low [expr {min($low, $middle - $half)}]
        set high [expr {max($high, $middle + $half)}]
    }
    rect metal4 $riser $low [expr {$riser + $w}] $high
    if {$net in $ports} {
        box [snap $riser]um [snap $low]um [snap [expr {$riser + $w}]]um [snap [expr {$low + 0.4}]]um
        label $net c metal4
        port make
    }
    set riser [expr {$riser - $riser_pitch}]
}
foreach net [array names tracks] {
    if {[llength $tracks($net)] < 2 && $net ni $ports} {
        lassign [lindex $tracks($net) 0] left right middle
        set half [expr {[width_of $net] / 2.0}]
        rect metal3 $left [expr {$middle - $half}] $right [expr {$middle + $half}]
    }
}

# OUTPUT
select top cell
puts "AREA [box values]"
set out build/layout/preamp_magic.gds
file mkdir [file dirname $out]
gds write $out
quit -noprompt
