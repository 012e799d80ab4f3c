# sah -- drawn sample-and-hold core

# Run the script inside a catch: Magic exits with status 0 after an error.
if {![info exists drawing]} {
    set drawing 1
    if {[catch {source [info script]} err]} {puts stderr "sah: $err"; exit 1}
    quit -noprompt
}

set top sah
set sources {cells/sah.spice cells/ota_sh.spice}
set out build/layout

# pitches and clearances (um)
set pitch 0.9
set spinepitch 1.0
set wtrack 0.3
set wsupply 0.5
set margin 1.0
set partgap 1.6
set capchannelgap 3.4
set spinegap 2.0
set devgap 0.7
set capgap 3.4
set capcenter 5.2
set axishalf 1.9
set shieldhalf 0.5

# net classes
set supplies {AVDD VSS}
set holding {tAp tAn tBp tBn vgp vgn}
set quiet {AVDD VSS vcm}
# Give the bottom plates and u2 their spines on the axis, innermost, and the top plates theirs
# at the edge: no track of one then crosses a spine of the other.
set driven {bAp bBp inp}
# edge band from the core outward: top plates between supplies
set edgeorder {tAp VSS tBp AVDD ytp outp}

# ---------------------------------------------------------------- netlist

# Read one subcircuit as a dict: ports, and devices name -> {model nets params}.
proc read_subckt {file name} {
    set f [open $file]
    set lines {}
    foreach line [split [read $f] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $f
    set inside 0
    set devices [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $name}]
            if {$inside} {set ports [lrange $words 2 end]}
        } elseif {$head eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $head 0] eq "x"} {
            set params [dict create]
            set nets {}
            foreach word [lrange $words 1 end] {
                if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
                    regsub {u$} $value {} value
                    dict set params $key [expr {double($value)}]
                } else {
                    lappend nets $word
                }
            }
            set model [lindex $nets end]
            dict set devices [lindex $words 0] [list $model [lrange $nets 0 end-1] $params]
        }
    }
    return [dict create ports $ports devices $devices]
}

# Flatten sah: its own devices, and ota_sh's under the prefix ota_.
set sah [read_subckt [lindex $sources 0] $top]
set ota [read_subckt [lindex $sources 1] ota_sh]
set ports [dict get $sah ports]
set devices [dict create]
dict for {name device} [dict get $sah devices] {
    lassign $device model nets params
    if {$model ne "ota_sh"} {
        dict set devices $name $device
        continue
    }
    set map [dict create]
    foreach port [dict get $ota ports] net $nets {dict set map $port $net}
    dict for {child cdevice} [dict get $ota devices] {
        lassign $cdevice cmodel cnets cparams
        set flat {}
        foreach net $cnets {
            lappend flat [expr {[dict exists $map $net] ? [dict get $map $net] : "ota_$net"}]
        }
        dict set devices ota_$child [list $cmodel $flat $cparams]
    }
}
# Dummy Cs units: both plates on VSS, so LVS drops them.
dict set devices dummy [list cap_cmim {VSS VSS} [lindex [dict get $devices XCsAp1] 2]]
puts "sah: [dict size $devices] devices read from $sources"

# The p and n halves mirror each other: x1p <-> x1n, tAp <-> tAn, ...
proc mirror {net} {
    global netnames
    set other [string range $net 0 end-1][string map {p n n p} [string index $net end]]
    expr {[info exists netnames($other)] ? $other : $net}
}
dict for {name device} $devices {
    foreach net [lindex $device 1] {set netnames($net) 1}
}

# ---------------------------------------------------------------- devices

load $top -silent
box values 0 0 0 0

proc ongrid {value} {format %.3f [expr {round($value * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}

proc square {layer x y half} {rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]}

# Draw a kit cell once for each set of parameters.
proc kitcell {generator args} {
    global kitcells
    set key "$generator $args"
    if {![info exists kitcells($key)]} {
        set kitcells($key) [magic::gencell_makecell sg13g2::$generator {*}$args]
        puts "  drew $generator $args"
    }
    return $kitcells($key)
}

# Cell, half sizes and terminals {dx dy side kind net} of a device, from the
# generators' own geometry (guard ring on every device, gate contacts on top).
proc shape {name} {
    global devices
    lassign [dict get $devices $name] model nets params
    set terms {}
    switch $model {
        sg13_hv_nmos - sg13_hv_pmos {
            lassign $nets d g s b
            set ng [expr {int([dict get $params ng])}]
            set l [dict get $params l]
            set wf [ongrid [expr {[dict get $params w] / $ng}]]
            if {abs($wf * $ng - [dict get $params w]) > 1e-6} {error "$name: finger width off the 5 nm grid"}
            # 0.4 um of poly below the gate keeps the ring's taps 0.4 um from it (pSD.i1, pSD.j1)
            set cell [kitcell $model w $wf l $l nf $ng guard 1 topc 1 botc 0 gate_extension 0.4]
            set p [expr {$l + 0.38}]
            set yc 0
            set gx [expr {$ng * $p + 1.02}]
            set gy [expr {$wf + 1.24}]
            set edge [expr {$model eq "sg13_hv_nmos" ? 0.46 : 0.77}]
            for {set j 0} {$j <= $ng} {incr j} {
                lappend terms [list [expr {($j - $ng / 2.0) * $p}] $yc bottom sd [expr {$j % 2 ? $s : $d}]]
            }
            for {set j 0} {$j < $ng} {incr j} {
                lappend terms [list [expr {($j - ($ng - 1) / 2.0) * $p}] [expr {$yc + $wf / 2 + 0.22}] top gate $g]
            }
            lappend terms [list [expr {-$gx / 2}] [expr {-$gy / 2}] bottom tap $b]
            set hw [expr {$gx / 2 + $edge}]
            set hh [expr {$gy / 2 + $edge}]
        }
        rppd {
            lassign $nets r1 r2 b
            set w [dict get $params w]
            set l [dict get $params l]
            set cell [kitcell rppd w $w l $l bar 0]
            lappend terms [list 0 [expr {$l / 2 + 0.24}] top res $r1]
            lappend terms [list 0 [expr {-$l / 2 - 0.24}] bottom res $r2]
            lappend terms [list [expr {-$w / 2 - 0.56}] [expr {-$l / 2 - 0.99}] bottom tap $b]
            set hw [expr {$w / 2 + 1.02}]
            set hh [expr {$l / 2 + 1.45}]
        }
        cap_cmim {
            lassign $nets plate bottom
            set w [dict get $params w]
            set l [dict get $params l]
            set cell [kitcell cap_cmim w $w l $l]
            # straps off center, so a bottom strap never meets the next row's top strap; a Cs
            # unit's top strap further out, away from the bottom plates' spines on the axis
            set dx [expr {$name eq "dummy" || [string match XCs* $name] ? -4.5 : -2}]
            lappend terms [list $dx [expr {$l / 2 - 1}] top plate $plate]
            lappend terms [list 2 [expr {-$l / 2 - 0.4}] bottom plate $bottom]
            set hw [expr {$w / 2 + 0.6}]
            set hh [expr {$l / 2 + 0.6}]
        }
        default {error "no layout for $name ($model)"}
    }
    return [list $cell $hw $hh $terms]
}

# ---------------------------------------------------------------- floorplan

# Rows from top to bottom, each {left... | center... | right...} in reading
# order; the halves mirror each other about x = 0.
proc capunits {args} {
    set row {}
    foreach unit $args {
        if {$unit eq "D"} {lappend row dummy} else {lappend row XCs$unit}
    }
    return $row
}
# Cs: each half interleaves its A and B units about a common centroid, in a
# ring of dummies. Switches: the bottom-plate ones in two rows, the top-plate
# ones in two rows below them, so no stub of a bottom plate or u2 crosses a
# track of a holding node (DR-25). Input pair: a cross-quad (M1a M2a over M2b M1b).
set rows [list \
    [list [capunits D D D] {} [capunits D D D]] \
    [list [capunits D Ap1 Bp1] {} [capunits Bn1 An1 D]] \
    [list [capunits D Bp2 Ap2] {} [capunits An2 Bn2 D]] \
    [list [capunits D Ap3 Bp3] {} [capunits Bn3 An3 D]] \
    [list [capunits D Bp4 Ap4] {} [capunits An4 Bn4 D]] \
    [list [capunits D D D] {} [capunits D D D]] \
    {{XMhbAp_p XMtbAp_p XMdbAp_p XMdbBp_p XMtbBp_p XMhbBp_p} {}
     {XMhbBn_p XMtbBn_p XMdbBn_p XMdbAn_p XMtbAn_p XMhbAn_p}} \
    {{XMhbAp_n XMtbAp_n XMdbAp_n XMdbBp_n XMtbBp_n XMhbBp_n} {}
     {XMhbBn_n XMtbBn_n XMdbBn_n XMdbAn_n XMtbAn_n XMhbAn_n}} \
    {{XMttAp_p XMhtAp_p XMhtBp_p XMttBp_p} {XMen_p} {XMttBn_p XMhtBn_p XMhtAn_p XMttAn_p}} \
    {{XMttAp_n XMhtAp_n XMhtBp_n XMttBp_n} {XMen_n} {XMttBn_n XMhtBn_n XMhtAn_n XMttAn_n}} \
    {{ota_XS1a_p ota_XS1b_p ota_XS2a_p ota_XS2b_p ota_XMoff_x1p} {ota_XMoff_md ota_XMen_p}
     {ota_XMoff_x1n ota_XS2d_p ota_XS2c_p ota_XS1d_p ota_XS1c_p}} \
    {{ota_XS1a_n ota_XS1b_n ota_XS2a_n ota_XS2b_n XMoff_vgp} {ota_XMoff_ibn ota_XMoff_tail ota_XMen_n ota_XMoff_cm}
     {XMoff_vgn ota_XS2d_n ota_XS2c_n ota_XS1d_n ota_XS1c_n}} \
    {{ota_XM5 ota_XM3} {ota_XMd} {ota_XM4 ota_XM7}} \
    {{ota_XM6 ota_XM1a} {} {ota_XM2a ota_XM8}} \
    {{ota_XMbp ota_XM2b} {} {ota_XM1b ota_XMbn}} \
    {{ota_XM0} {ota_XMtail} {ota_XMc}} \
    {{ota_XCbp ota_XCap ota_XRzp} {} {ota_XRzn ota_XCan ota_XCbn}} \
    {{XRop ota_XCcp} {} {ota_XCcn XRon}} \
]

# ---------------------------------------------------------------- placement

# Place each row's center group, then each half outward from it.
set placed {}
set rowheight {}
set terms {}
foreach row $rows {
    lassign $row left center right
    set r [llength $rowheight]
    set gap [expr {[string match XCs* [lindex $left end]] ? $capgap : $devgap}]
    set capcells($r) [expr {[lindex $left end] eq "dummy" || [string match XCs* [lindex $left end]]}]
    set height 0
    set items {}
    set width 0
    foreach name $center {
        set width [expr {$width + 2 * [lindex [shape $name] 1] + $gap}]
    }
    set x [expr {-($width - $gap) / 2}]
    foreach name $center {
        set hw [lindex [shape $name] 1]
        lappend items [list $name [expr {$x + $hw}] 0]
        set x [expr {$x + 2 * $hw + $gap}]
    }
    set edge [expr {$width > 0 ? $width / 2 - $gap / 2 : -$gap / 2}]
    # Close the Cs rows about the axis, so the inner units' bottom plates cover the spines there.
    if {$width == 0 && $gap == $capgap} {set edge [expr {$capcenter / 2 - $gap}]}
    set x [expr {-$edge - $gap}]
    foreach name [lreverse $left] {
        set hw [lindex [shape $name] 1]
        lappend items [list $name [expr {$x - $hw}] 0]
        set x [expr {$x - 2 * $hw - $gap}]
    }
    set x [expr {$edge + $gap}]
    foreach name $right {
        set hw [lindex [shape $name] 1]
        lappend items [list $name [expr {$x + $hw}] 1]
        set x [expr {$x + 2 * $hw + $gap}]
    }
    foreach item $items {
        lassign $item name x flip
        lassign [shape $name] cell hw hh devterms
        set height [expr {max($height, 2 * $hh)}]
        lappend placed [list $name $cell [ongrid $x] $hh $r]
        foreach term $devterms {
            lassign $term dx dy side kind net
            if {$flip} {set dx [expr {-$dx}]}
            lappend terms [list [ongrid [expr {$x + $dx}]] $dy $hh $r $side $kind $net]
        }
    }
    lappend rowheight $height
}
puts "sah: [llength $placed] devices placed in [llength $rows] rows"

# Channel c runs above row c: its upper part takes row c-1's bottom
# terminals, its lower part row c's top terminals.
proc part {term} {
    lassign $term x dy hh r side
    expr {$side eq "top" ? "$r,lower" : "[expr {$r + 1}],upper"}
}

# ---------------------------------------------------------------- spines

# A net on more than one track, or a port, gets M4 spines: the supplies in
# both edge bands, a net of one half in its half's edge band, a net of both
# halves in the center band, over the devices. Each band mirrors about x = 0.
set xmax 0
foreach item $placed {
    lassign $item name cell x hh
    set xmax [expr {max($xmax, abs($x) + [lindex [shape $name] 1])}]
}
foreach term $terms {
    lassign $term x dy hh r side kind net
    lappend partsof($net) [part $term]
    if {$x <= 0} {set onleft($net) 1}
    if {$x >= 0} {set onright($net) 1}
    set lowest($net) [expr {max($r, [info exists lowest($net)] ? $lowest($net) : 0)}]
}
proc needsspine {net} {
    global partsof ports
    expr {[info exists partsof($net)] && ([llength [lsort -unique $partsof($net)]] > 1 || $net in $ports)}
}
set edge {}
set center {}
set inner {}
foreach net [lsort [array names partsof]] {
    set other [mirror $net]
    if {![needsspine $net] && ![needsspine $other]} continue
    set left [expr {[info exists onleft($net)] || [info exists onright($other)]}]
    set right [expr {[info exists onright($net)] || [info exists onleft($other)]}]
    if {$net in $supplies} {
        lappend edge $net
    } elseif {$net in $driven} {
        lappend inner $net
    } elseif {$left && $right} {
        if {[string compare $net $other] <= 0} {lappend center [list $lowest($net) $net]}
    } elseif {$left} {
        lappend edge $net
    }
}
# Spines that reach the lowest rows lie nearest the axis, clear of the
# passives; vcm and ibn flank the ota_sh inputs.
set center [lmap item [lsort -integer -decreasing -index 0 $center] {lindex $item 1}]
set center [lsearch -all -inline -not -regexp $center {^(vcm|ibn)$}]
set center [linsert $center [lsearch $center vgn] vcm]
set center [linsert $center [expr {[lsearch $center vgn] + 1}] ibn]
set center [concat [lmap net $driven {expr {$net in $inner ? $net : [continue]}}] $center]
set edge [concat [lmap net $edgeorder {expr {$net in $edge ? $net : [continue]}}] \
    [lmap net $edge {expr {$net in $edgeorder ? [continue] : $net}}]]
foreach band {edge center} start [list [expr {$xmax + $spinegap}] [expr {$spinepitch / 2}]] {
    set i 0
    foreach net [set $band] {
        set xs [expr {$start + $i * $spinepitch}]
        lappend spine($net) -$xs
        lappend spine([mirror $net]) $xs
        incr i
    }
}
puts "sah: [llength $edge] spines in each edge band, [llength $center] pairs in the center band"

# ---------------------------------------------------------------- tracks

# Span each net's track in each channel part from its terminals to its spines.
foreach term $terms {
    lassign $term x dy hh r side kind net
    set key "[part $term],$net"
    if {![info exists span($key)]} {
        set span($key) [list $x $x]
        if {[info exists spine($net)]} {
            foreach xs $spine($net) {
                set span($key) [list [expr {min([lindex $span($key) 0], $xs)}] [expr {max([lindex $span($key) 1], $xs)}]]
            }
        }
    }
    lassign $span($key) lo hi
    set span($key) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
}

# Order each part's tracks by class: the holding nodes (top plates and the
# ota_sh inputs) between two VSS shield tracks at the part's outer edge, the
# quiet nets next, the rest in the middle of the channel.
proc netclass {net} {
    global holding quiet
    expr {$net in $holding ? 0 : ($net in $quiet ? 1 : 2)}
}
proc overlaps {a b} {
    expr {[lindex $a 0] < [lindex $b 1] + 1.0 && [lindex $b 0] < [lindex $a 1] + 1.0}
}
proc pairname {net} {
    expr {[mirror $net] eq $net ? $net : [string range $net 0 end-1]}
}
foreach key [lsort [array names span]] {
    lassign [split $key ,] c half net
    lappend partnets($c,$half) $net
}
foreach p [array names partnets] {
    lassign [split $p ,] c half
    set slots {}
    set done {}
    set shields 0
    foreach class [expr {$half eq "upper" ? {shield 0 shield 1 2} : {2 1 shield 0 shield}}] {
        if {$class eq "shield"} {
            # VSS on both sides of the holding nodes, between the VSS spines
            if {[lsearch -exact [lmap net $partnets($p) {netclass $net}] 0] >= 0} {
                set shield VSS#[incr shields]
                set span($c,$half,$shield) $spine(VSS)
                set slot($c,$half,$shield) [llength $slots]
                lappend slots [list $spine(VSS)]
            }
            continue
        }
        set order [lsort -index 0 [lmap net $partnets($p) {
            if {[netclass $net] != $class} continue
            list [pairname $net] $net
        }]]
        if {$order eq ""} continue
        set base [llength $slots]
        foreach pair $order {
            set net [lindex $pair 1]
            if {$net in $done} continue
            set unit [list $net]
            set other [mirror $net]
            set apart 0
            if {$other ne $net && $other in $partnets($p)} {
                if {[overlaps $span($c,$half,$net) $span($c,$half,$other)]} {
                    set apart 1
                } else {
                    lappend unit $other
                }
            }
            # A net and its mirror that overlap sit two slots apart at least.
            foreach n [expr {$apart ? [list $net $other] : [list $unit]}] {
                set s $base
                while 1 {
                    set free [expr {![info exists first] || abs($s - $first) > 1}]
                    foreach used [expr {$s < [llength $slots] ? [lindex $slots $s] : {}}] {
                        foreach m $n {if {[overlaps $used $span($c,$half,$m)]} {set free 0}}
                    }
                    if {$free} break
                    incr s
                }
                while {[llength $slots] <= $s} {lappend slots {}}
                foreach m $n {
                    lset slots $s [concat [lindex $slots $s] [list $span($c,$half,$m)]]
                    set slot($c,$half,$m) $s
                    lappend done $m
                }
                if {$apart} {set first $s}
            }
            unset -nocomplain first
        }
    }
    set nslots($p) [llength $slots]
}

# ---------------------------------------------------------------- heights

# Stack channels and rows from the top down; y is each row's bottom edge.
set y 0
set nrows [llength $rows]
for {set c 0} {$c <= $nrows} {incr c} {
    set nu [expr {[info exists nslots($c,upper)] ? $nslots($c,upper) : 0}]
    set nl [expr {[info exists nslots($c,lower)] ? $nslots($c,lower) : 0}]
    set upper($c) [expr {$y - $margin}]
    set gap [expr {$c > 0 && $c < $nrows && $capcells([expr {$c - 1}]) && $capcells($c) ? $capchannelgap : $partgap}]
    set lower($c) [expr {$y - $margin - $nu * $pitch - ($nu && $nl ? $gap : 0)}]
    set y [expr {$lower($c) - $nl * $pitch - $margin}]
    if {$c < $nrows} {
        set y [expr {$y - [lindex $rowheight $c]}]
        set rowbottom($c) $y
    }
}
proc tracky {p net} {
    global slot upper lower pitch
    lassign [split $p ,] c half
    set top [expr {$half eq "upper" ? $upper($c) : $lower($c)}]
    expr {$top - ($slot($c,$half,$net) + 0.5) * $pitch}
}

# ---------------------------------------------------------------- drawing

# Place the devices, bottoms on the row edge.
set k 0
foreach item $placed {
    lassign $item name cell x hh r
    set y [expr {$rowbottom($r) + $hh}]
    getcell $cell child 0 0 parent ${x}um [ongrid $y]um
    incr k
}
puts "sah: $k instances"

# Shield each Cs unit from its neighbour of the other set: a VSS Metal5 strip down the column
# gap between them, joined to the dummies' bottom plates in the first and last rows.
foreach item $placed {
    lassign $item name cell x hh r
    if {[string match XCs* $name] || $name eq "dummy"} {lappend caprow($r) [list $x $name $hh]}
}
set gaps {}
foreach r [array names caprow] {
    set units [lsort -real -index 0 $caprow($r)]
    foreach a [lrange $units 0 end-1] b [lrange $units 1 end] {
        set sa [string index [lindex $a 1] 3]
        set sb [string index [lindex $b 1] 3]
        if {$sa in {A B} && $sb in {A B} && $sa ne $sb} {
            lappend gaps [ongrid [expr {([lindex $a 0] + [lindex $b 0]) / 2}]]
        }
    }
}
set gaps [lsort -unique -real $gaps]
# Each strip carries TopMetal1 over the Cs rows, through TopVia1 outside the MIM.
set caprows [lsort -integer [array names caprow]]
set hh [lindex $caprow([lindex $caprows 0]) 0 2]
set ytop [expr {$rowbottom([lindex $caprows 0]) + $hh}]
set ybottom [expr {$rowbottom([lindex $caprows end]) + $hh}]
set y1 [expr {$rowbottom([lindex $caprows 0]) - 1.0}]
set y2 [expr {$rowbottom([lindex $caprows end]) + 2 * $hh + 1.0}]
foreach xg $gaps {
    rect m5 [expr {$xg - $shieldhalf}] $ybottom [expr {$xg + $shieldhalf}] $ytop
    rect m6 [expr {$xg - 0.82}] $y2 [expr {$xg + 0.82}] $y1
    for {set yv [expr {$y2 + 1.0}]} {$yv <= $y1 - 1.0} {set yv [expr {$yv + 2.0}]} {
        square via5 $xg $yv 0.31
    }
}
# Cover the bottom plates' spines on the axis with a VSS Metal5 strip, against the top plates of
# the inner units.
rect m5 -$axishalf $ybottom $axishalf $ytop
puts "sah: [llength $gaps] Cs column gaps and the axis shielded"

# Draw stubs from the terminals to their tracks.
set stacks {}
foreach term $terms {
    lassign $term x dy hh r side kind net
    set p [part $term]
    set yt [tracky $p $net]
    set yd [expr {$rowbottom($r) + $hh + $dy}]
    switch $kind {
        sd - gate - res - tap {
            set half [expr {$kind eq "res" ? 0.15 : 0.1}]
            if {$kind eq "tap"} {
                square m1 $x $yd 0.18
                square via1 $x $yd 0.1
                set yd [expr {$yd + 0.15}]
            }
            rect m2 [expr {$x - $half}] [expr {min($yd, $yt - 0.15)}] [expr {$x + $half}] [expr {max($yd, $yt + 0.15)}]
            square via2 $x $yt 0.1
        }
        plate {
            if {$side eq "top"} {
                rect m6 [expr {$x - 0.82}] $yd [expr {$x + 0.82}] [expr {$yt + 0.65}]
                square via5 $x $yt 0.31
                square m5 $x $yt 0.45
            } else {
                rect m5 [expr {$x - 0.5}] [expr {$yt - 0.3}] [expr {$x + 0.5}] $yd
            }
            square via4 $x $yt 0.1
            square m4 $x $yt 0.2
            square via3 $x $yt 0.1
            lappend stacks [list $x $yt]
        }
    }
}

# Draw the tracks, with vias onto the spines; the supplies' are wider.
foreach key [array names span] {
    lassign [split $key ,] c half track
    set p $c,$half
    set yt [tracky $p $track]
    set net [lindex [split $track #] 0]
    lassign $span($key) lo hi
    set half [expr {($net in $supplies ? $wsupply : $wtrack) / 2}]
    rect m3 [expr {$lo - 0.2}] [expr {$yt - $half}] [expr {$hi + 0.2}] [expr {$yt + $half}]
    if {[info exists spine($net)]} {
        foreach xs $spine($net) {
            if {$net in $supplies} {
                rect via3 [expr {$xs - 0.31}] [expr {$yt - 0.2}] [expr {$xs + 0.31}] [expr {$yt + 0.2}]
            } else {
                square via3 $xs $yt 0.1
            }
            lappend spiney($net,$xs) $yt
        }
    }
}

# Draw the spines; the supplies' are wider, two vias a track, and run the
# full height to shield the top plates' spines.
set alltracks [lsort -real [concat {*}[lmap name [array names spiney] {set spiney($name)}]]]
foreach name [array names spiney] {
    lassign [split $name ,] net xs
    set ys [lsort -real $spiney($name)]
    set half 0.15
    if {$net in $supplies} {
        set ys [list [lindex $alltracks 0] [lindex $alltracks end]]
        set half 0.35
    }
    rect m4 [expr {$xs - $half}] [expr {[lindex $ys 0] - 0.3}] [expr {$xs + $half}] [expr {[lindex $ys end] + 0.3}]
    foreach stack $stacks {
        lassign $stack x yt
        if {abs($x - $xs) < 0.6 && $yt > [lindex $ys 0] - 0.6 && $yt < [lindex $ys end] + 0.6} {
            error "spine of $net at x = $xs crosses a via stack at ($x, $yt)"
        }
    }
    set spinetop($net) [list $xs [lindex $ys end]]
}

# Label the ports on a spine, or else on the net's track.
set index 0
foreach net $ports {
    incr index
    if {[info exists spinetop($net)]} {
        lassign $spinetop($net) xs yt
        square m4 $xs $yt 0.15
        label $net c m4
    } else {
        set key [lindex [lsort [array names span "*,$net"]] 0]
        if {$key eq ""} {error "port $net has no terminal"}
        lassign $span($key) lo hi
        set yt [tracky [join [lrange [split $key ,] 0 1] ,] $net]
        box values [ongrid $lo]um [ongrid [expr {$yt - 0.15}]]um [ongrid [expr {$lo + 0.3}]]um [ongrid [expr {$yt + 0.15}]]um
        label $net c m3
    }
    port make $index
}

# ---------------------------------------------------------------- output

select top cell
set bbox [box values]
puts "sah: bounding box $bbox um"
file mkdir $out
cd $out
gds write $top.gds
puts "sah: wrote $out/$top.gds"

# Magic writes rppd without EXTBlock (111/0): add it over each resistor's
# poly, grown by 0.18 um as the kit's PCell draws it. Render a picture.
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python -c {
import os
import klayout.db as db
import klayout.lay as lay
layout = db.Layout()
layout.read("sah.gds")
poly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    res = db.Region(cell.shapes(polyres))
    if res.is_empty():
        continue
    heads = db.Region(cell.shapes(poly)).interacting(res)
    cell.shapes(extblock).insert((res + heads).merged().sized(180))
layout.write("sah.gds")
print("sah: EXTBlock added")

view = lay.LayoutView()
view.load_layout("sah.gds", 0)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image("sah.png", 440, 1380)
print("sah: wrote sah.png")
} >@ stdout 2>@ stderr
quit -noprompt
