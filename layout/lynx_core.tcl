set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
foreach stale [glob -nocomplain *.mag] {file delete $stale}
if {![info exists blocks]} {set blocks {power servo amp clamp caps}}
set whole [expr {[llength $blocks] == 5}]

load lynx_core -silent
snap internal
drc off

# GEOMETRY HELPERS
proc q {v} {expr {int(round($v / 0.005))}}

proc rect {layer x1 y1 x2 y2} {
    box values [q [expr {min($x1,$x2)}]] [q [expr {min($y1,$y2)}]] \
        [q [expr {max($x1,$x2)}]] [q [expr {max($y1,$y2)}]]
    paint $layer
}

proc square {layer x y w {h {}}} {
    if {$h eq {}} {set h $w}
    set x [expr {[q $x] * 0.005}]
    set y [expr {[q $y] * 0.005}]
    rect $layer [expr {$x-$w/2.0}] [expr {$y-$h/2.0}] [expr {$x+$w/2.0}] [expr {$y+$h/2.0}]
}

# Via stack from layer lo up to layer hi (0 li, 1 m1 ... 4 m4) with landing pads.
proc stack {x y lo hi} {
    set cut {mcon via1 via2 via3}
    set csize {0.17 0.26 0.28 0.32}
    set padw {0.6 0.26 0.37 0.40 0.40}
    set padh {0.17 0.32 0.37 0.40 0.40}
    set metal {li m1 m2 m3 m4}
    for {set k $lo} {$k <= $hi} {incr k} {
        set pw [lindex $padw $k]
        set ph [lindex $padh $k]
        if {$k == 2 && $hi == 2} {set pw 0.26; set ph 0.32}
        square [lindex $metal $k] $x $y $pw $ph
        if {$k < $hi} {square [lindex $cut $k] $x $y [lindex $csize $k]}
    }
}

# DEVICE CELLS
# One definition per parameter set, drawn by the kit's gencell machinery.
proc devcell {model params} {
    global defs
    set key [list $model {*}$params]
    if {[info exists defs($key)]} {return $defs($key)}
    box values 0 0 0 0
    snap lambda
    magic::gencell sky130::$model gen_tmp {*}$params
    snap internal
    set def [instance list celldef gen_tmp]
    select cell gen_tmp
    delete
    select clear
    set defs($key) $def
    return $def
}

proc ring {def} {
    set fb [cellname list property $def FIXED_BBOX]
    return [list [expr {[lindex $fb 2] * 0.005}] [expr {[lindex $fb 3] * 0.005}]]
}

proc place {def name x y} {
    box values 0 0 0 0
    getcell $def child 0 0 parent [q $x] [q $y]
    identify [string map {/ .} $name]
    select clear
}

# PINS AND ROWS
# Each device sits in its own guard ring and brings every terminal up to a metal3 pin.
# Pins drop on metal3 into the channel under their row, which holds one metal4 track
# per net. Nets that leave a row run on metal3 trunks in the left margin.
# A pin is a metal3 pad at (x, y) that drops straight down into the channel.
proc pin {net x y} {
    global pins
    square m3 $x $y 0.4
    lappend pins [list $net $x $y]
}

proc body {model} {
    if {[string match pfet* $model]} {return VDD}
    return VSS
}

# Transistor with its drain, source and gate combs. w is the total width.
# Drains (even stripes) rise on metal2 to a bar above the device centre, sources
# fall to a bar below it; both bars sit over the device, so no finger width limits them.
proc mos_spec {model w l nf} {
    set wf [expr {double($w) / $nf}]
    set mixed [expr {$nf > 1 && $l < 0.26}]
    set params [list w $wf l $l nf $nf guard 1 topc 1 botc $mixed]
    set def [devcell sky130_fd_pr__$model $params]
    return [list $def $wf $mixed]
}

proc mos {name model w l nf d g s x} {
    global rowy
    lassign [mos_spec $model $w $l $nf] def wf mixed
    lassign [ring $def] gx gy
    set x [expr {$x + $gx + 0.8}]
    set y $rowy
    place $def $name $x $y
    set pfet [string match pfet* $model]
    set gtp [expr {$pfet ? 0.32 : 0.275}]
    set yc [expr {$mixed ? 0.0 : ($pfet ? -0.18 : -0.155)}]
    set yc [expr {$y + $yc}]
    set he [expr {($nf > 1 && $l < 0.185) ? 0.095 : $l / 2.0}]
    set dx [expr {2 * $he + 0.29}]
    set x0 [expr {$x - $nf * $dx / 2.0}]
    set xn [expr {$x0 + $nf * $dx}]
    set dtop [expr {$y + $gy - 0.1}]
    set sbot [expr {$y - $gy + 0.1}]

    # source and drain combs
    for {set i 0} {$i <= $nf} {incr i} {
        set xi [expr {$x0 + $i * $dx}]
        stack $xi $yc 1 2
        if {$i % 2 == 0} {
            rect m2 [expr {$xi-0.13}] $yc [expr {$xi+0.13}] [expr {$yc+0.5}]
            if {$nf >= 8 && $i % 8 == 4} {stack $xi [expr {$yc+0.6}] 2 3; pin $d $xi [expr {$yc+0.6}]}
        } else {
            rect m2 [expr {$xi-0.13}] $yc [expr {$xi+0.13}] [expr {$yc-0.5}]
            if {$nf >= 8 && $i % 8 == 1} {stack $xi [expr {$yc-0.6}] 2 3; pin $s $xi [expr {$yc-0.6}]}
        }
    }
    set xd [expr {$x - $gx - 0.6}]
    set xs [expr {$x + $gx + 1.3}]
    set xdl [expr {$x0 + 2 * ($nf / 2) * $dx}]
    set dtop [expr {min(max($dtop, $yc+0.65), $yc+2.8)}]
    set sbot [expr {max(min($sbot, $yc-0.65), $yc-2.8)}]
    rect m2 [expr {$xd-0.2}] [expr {$yc+0.35}] [expr {$xdl+0.2}] $dtop
    rect m2 [expr {$x0+$dx-0.2}] $sbot [expr {$xs+0.2}] [expr {$yc-0.35}]
    stack $xd [expr {$yc+0.5}] 2 3
    pin $d $xd [expr {$yc+0.5}]
    stack $xs [expr {$yc-0.5}] 2 3
    pin $s $xs [expr {$yc-0.5}]

    # gate strips joined at the right of the ring
    set yt [expr {$yc + $wf / 2.0 + $gtp}]
    set yb [expr {$mixed ? $yc - $wf / 2.0 - $gtp : $yt}]
    set xg [expr {$x + $gx + 0.45}]
    foreach yg [lsort -unique [list $yt $yb]] {
        rect m1 $x0 [expr {$yg-0.115}] [expr {$xg+0.15}] [expr {$yg+0.115}]
    }
    rect m1 [expr {$xg-0.15}] [expr {$yb-0.115}] [expr {$xg+0.15}] [expr {$yt+0.2}]
    stack $xg $yt 1 3
    pin $g $xg $yt

    # body tap on the ring
    set xb [expr {$x - $gx + 0.3}]
    stack $xb [expr {$y - $gy}] 0 3
    pin [body $model] $xb [expr {$y - $gy}]
    return [expr {$x + $gx + 1.5}]
}

# High-resistance poly, one straight leg turned to run along the row. Magic reads
# the length of a snaked resistor short by up to a quarter, so no resistor is folded.
proc rescell {width l} {
    set model [expr {$width < 0.5 ? "sky130_fd_pr__res_high_po_0p35" : "sky130_fd_pr__res_high_po_0p69"}]
    return [devcell $model [list w $width l $l nx 1 guard 1]]
}

# Distance from the resistor centre to the centre of its upper contact
proc resend {def} {
    global resends
    if {[info exists resends($def)]} {return $resends($def)}
    set parent [cellname list self]
    load $def
    select top cell
    lassign [select bbox] x1 y1 x2 y2
    box values $x1 0 $x2 $y2
    select clear
    select area xpolycontact
    lassign [select bbox] x1 y1 x2 y2
    select clear
    load $parent
    set resends($def) [expr {($y1 + $y2) * 0.0025}]
    return $resends($def)
}

proc res {name width l a b x} {
    global rowy
    set def [rescell $width $l]
    lassign [ring $def] gy gx
    set end [resend $def]
    set x [expr {$x + $gx + 0.3}]
    box values 0 0 0 0
    getcell $def 90 child 0 0 parent [q $x] [q $rowy]
    identify [string map {/ .} $name]
    select clear
    foreach net [list $a $b] side {-1 1} {
        set xe [expr {$x + $side * $end}]
        stack $xe $rowy 1 3
        pin $net $xe $rowy
    }
    stack $x [expr {$rowy - $gy}] 0 3
    pin VSS $x [expr {$rowy - $gy}]
    return [expr {$x + $gx + 0.3}]
}

# MIM capacitor. The generator's own check stops at 30 um a side, so cells above that
# are drawn by its draw procedure directly; the layout rules set no such limit.
proc capcell {w l} {
    global defs
    set key [list cap $w $l]
    if {[info exists defs($key)]} {return $defs($key)}
    set def [format "sky130_fd_pr__cap_mim_m3_1_w%gl%g" $w $l]
    set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
    cellname create $def
    pushstack $def
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
    property library sky130
    property gencell sky130_fd_pr__cap_mim_m3_1
    property parameters $params
    popstack
    set defs($key) $def
    return $def
}

# The top plate leaves on metal4 to the left, clear of the bottom plate's metal3.
proc cap {name w l top bot x} {
    global rowy
    set def [capcell $w $l]
    set xp [expr {$x + 0.2}]
    set xc [expr {$xp + 1.5 + $w / 2.0 + 0.93}]
    place $def $name $xc $rowy
    set capl [expr {$xc - $w / 2.0 - 0.73}]
    rect m4 $xp [expr {$rowy-0.5}] [expr {$capl+1.0}] [expr {$rowy+0.5}]
    stack $xp $rowy 3 4
    pin $top $xp $rowy
    set xb [expr {$xc - 0.73}]
    set yb [expr {$rowy - $l / 2.0 - 0.2}]
    pin $bot $xb $yb
    return [expr {$xc + $w / 2.0 + 0.93}]
}

proc halfheight {spec} {
    switch [lindex $spec 0] {
        mos {
            lassign $spec kind name model w l nf
            lassign [ring [lindex [mos_spec $model $w $l $nf] 0]] gx gy
            return [expr {$gy + 0.45}]
        }
        res {
            lassign $spec kind name width l
            lassign [ring [rescell $width $l]] gy gx
            return [expr {$gy + 0.45}]
        }
        cap {
            lassign $spec kind name w l
            return [expr {$l / 2.0 + 0.7}]
        }
        default {return 0}
    }
}

# A row of devices along one centre line, then its channel of tracks.
set top 0.0
set pins {}
array set tracks {}
# SUPPLY WIDTHS
# An 8 um metal4 track under its 6.8 um metal5 strap is 2.47 mOhm/um (47 and 29 mOhm/sq)
# and a 16 um metal3 trunk 2.94 mOhm/um. The longest supply route runs from the VOUT port
# down 149 um of trunk and along 413 um of the M2 row's track, 1.46 Ohm, so 10 mA drawn
# wholly at its far end drops 14.6 mV. The VDD route to the far end of the M0 row is
# 1.30 Ohm, 13.0 mV.
array set wide {VDD 8.0 VOUT 8.0 VSS 1.2}
array set trunkwide {VDD 16.0 VOUT 16.0 VSS 1.2}

proc row {specs} {
    global top rowy pins
    set h 1.0
    foreach spec $specs {set h [expr {max($h, [halfheight $spec])}]}
    set rowy [expr {$top - $h}]
    set pins {}
    set x 0.0
    foreach spec $specs {set x [expr {[{*}$spec $x] + 0.4}]}
    set top [expr {$rowy - $h}]
    channel
}

proc channel {} {
    global top pins tracks wide
    set nets {}
    foreach p $pins {
        lassign $p net x y
        if {[lsearch -exact $nets $net] < 0} {
            lappend nets $net
            set lo($net) $x
            set hi($net) $x
        }
        set lo($net) [expr {min($lo($net), $x)}]
        set hi($net) [expr {max($hi($net), $x)}]
    }
    set y [expr {$top - 0.5}]
    foreach net $nets {
        set tw [expr {[info exists wide($net)] ? $wide($net) : 0.4}]
        set yt($net) [expr {$y - $tw / 2.0}]
        rect m4 [expr {$lo($net)-0.2}] [expr {$y-$tw}] [expr {max($hi($net)+0.2, $lo($net)+1.0)}] $y
        lappend tracks($net) [list $yt($net) $tw [expr {$lo($net)+0.2}] [expr {$hi($net)-0.2}]]
        set y [expr {$y - $tw - 0.5}]
    }
    foreach p $pins {
        lassign $p net x y0
        rect m3 [expr {$x-0.2}] [expr {$yt($net)-0.2}] [expr {$x+0.2}] [expr {$y0+0.2}]
        square via3 $x $yt($net) 0.32
    }
    set top [expr {$y - 0.6}]
}

# Metal3 trunks in the left margin join a net's tracks across channels.
# Ports run up to the top edge and carry their labels there.
proc trunks {ports} {
    global tracks trunkwide
    set nets $ports
    foreach net [lsort [array names tracks]] {
        if {[llength $tracks($net)] > 1 && [lsearch -exact $nets $net] < 0} {lappend nets $net}
    }
    set x -0.6
    set index 0
    foreach net $nets {
        set tw [expr {[info exists trunkwide($net)] ? $trunkwide($net) : 0.4}]
        set xt [expr {$x - $tw / 2.0}]
        set x [expr {$x - $tw - 0.6}]
        if {![info exists tracks($net)]} {error "port $net has no track"}
        set ylo 1e9
        set yhi -1e9
        foreach t $tracks($net) {
            lassign $t yt th xl
            rect m4 [expr {$xt-$tw/2.0}] [expr {$yt-$th/2.0}] $xl [expr {$yt+$th/2.0}]
            set vw [expr {min($tw, $th) - 0.08}]
            rect via3 [expr {$xt-$vw/2.0}] [expr {$yt-$vw/2.0}] [expr {$xt+$vw/2.0}] [expr {$yt+$vw/2.0}]
            set ylo [expr {min($ylo, $yt - $th/2.0)}]
            set yhi [expr {max($yhi, $yt + $th/2.0)}]
        }
        if {[lsearch -exact $ports $net] >= 0} {
            set yhi 0.0
            incr index
            box values [q [expr {$xt-$tw/2.0}]] [q -0.5] [q [expr {$xt+$tw/2.0}]] [q 0.0]
            label $net c m3
            port make $index
        }
        rect m3 [expr {$xt-$tw/2.0}] $ylo [expr {$xt+$tw/2.0}] $yhi
        if {$net in {VDD VOUT}} {
            foreach t $tracks($net) {
                lassign $t yt th xl xh
                strap [expr {$xt-$tw/2.0}] $yt $xh $th
            }
        }
    }
}

# Metal5 over a supply track, inset so that neighbouring straps keep 1.6 um apart,
# joined to the track by a via4 every 4 um.
proc strap {x1 y x2 th} {
    set h [expr {($th - 1.2) / 2.0}]
    rect m5 $x1 [expr {$y-$h}] $x2 [expr {$y+$h}]
    for {set x [expr {$x1 + 1.0}]} {$x + 1.6 < $x2} {set x [expr {$x + 4.0}]} {
        rect via4 $x [expr {$y-0.59}] [expr {$x+1.18}] [expr {$y+0.59}]
    }
}

# NETLISTS
# Sizes and nets come from the schematic, so the layout follows its edits. Internal
# nets take the instance path as a prefix, e.g. xpower/xseg3/S1.
proc read_spice {path} {
    global cells
    set f [open $path]
    set text [string map {"\n+" " "} [read $f]]
    close $f
    foreach line [split $text \n] {
        regsub {\s\$\s.*} $line {} line
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set cell [lindex $words 1]
            set cells($cell) [list [lrange $words 2 end] {}]
        } elseif {[string match x* $head]} {
            set nodes {}
            set params {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] > 0} {
                    lappend params {*}[split $word =]
                } else {
                    lappend nodes $word
                }
            }
            set inst [list $head [lindex $nodes end] [lrange $nodes 0 end-1] $params]
            lset cells($cell) 1 [concat [lindex $cells($cell) 1] [list $inst]]
        }
    }
}

proc flatten {cell prefix map} {
    global cells devices
    lassign $cells($cell) ports insts
    foreach inst $insts {
        lassign $inst name model nodes params
        set nets {}
        foreach node $nodes {
            if {[dict exists $map $node]} {
                lappend nets [dict get $map $node]
            } else {
                lappend nets $prefix$node
            }
        }
        if {[info exists cells($model)]} {
            set inner {}
            foreach port [lindex $cells($model) 0] net $nets {dict set inner $port $net}
            flatten $model $prefix$name/ $inner
        } else {
            set devices($prefix$name) [list $model $nets $params]
        }
    }
}

foreach name {lynx_core power_stage replica error_amp load_copy vg_clamp} {
    read_spice [file join $root circuits $name.spice]
}
set top_ports [lindex $cells(lynx_core) 0]
set identity {}
foreach port $top_ports {dict set identity $port $port}
flatten lynx_core {} $identity

# Row entry for a schematic device, optionally a share of its fingers
proc dev {path {fingers {}}} {
    global devices placed
    lassign $devices($path) model nets params
    set model [string map {sky130_fd_pr__ {}} $model]
    set w [dict get $params w]
    set l [dict get $params l]
    set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
    lappend placed $path
    switch -glob $model {
        *fet* {
            lassign $nets d g s b
            if {$b ne [body $model]} {error "$path: body $b is not [body $model]"}
            if {$fingers ne {}} {
                set w [expr {double($w) * $fingers / $nf}]
                set nf $fingers
            }
            return [list mos $path $model $w $l $nf $d $g $s]
        }
        res_high_po* {return [list res $path $w $l {*}[lrange $nets 0 1]]}
        cap_mim* {return [list cap $path $w $l {*}$nets]}
    }
    error "$path: no layout for $model"
}

# The two halves of a multi-finger device, for a neighbour placed between them
proc halves {path} {
    global devices
    set params [lindex $devices($path) 2]
    set nf [dict get $params nf]
    set na [expr {$nf / 2}]
    set placed_before [llength $::placed]
    set a [dev $path $na]
    set b [dev $path [expr {$nf - $na}]]
    lset a 1 ${path}a
    lset b 1 ${path}b
    set ::placed [lrange $::placed 0 $placed_before]
    return [list $a $b]
}

# Two single-finger halves of a device, for common-centroid pairs
proc split_device {path} {
    lassign [dev $path] kind name model w l nf d g s
    set half [expr {$w / 2.0}]
    return [list [list mos ${path}a $model $half $l 1 $d $g $s] [list mos ${path}b $model $half $l 1 $d $g $s]]
}

# POWER ARRAY AND REPLICA SLICES
# Columns run outwards from M0 with odd segments to the left and even ones to the
# right. Each replica slice sits between the two halves of the segment device it
# copies, and the M0 copy sits between the two halves of M0. A shorted dummy closes
# each end of the three power rows.
set placed {}
set order {15 13 11 9 7 5 3 1 0 2 4 6 8 10 12 14 16}

# Four fingers of the device at the row's end with every terminal on VDD, which LVS
# drops as shorted
proc dummy {name like} {
    global placed
    lassign [dev $like 4] kind path model w l nf
    set placed [lrange $placed 0 end-1]
    return [list mos $name $model $w $l $nf VDD VDD VDD]
}

proc column {k stage} {
    if {$k == 0} {
        if {$stage != 1} {return {}}
        lassign [halves xpower/xm0] m0a m0b
        return [list $m0a [dev xreplica/xm4_0] $m0b]
    }
    set seg xpower/xseg$k
    set slice xreplica/xsl$k
    switch $stage {
        1 {set pair {xm1 xm4}}
        2 {set pair {xm3 xm6}}
        3 {set pair {xm2 xm5}}
        4 {return [list [dev $seg/xdp] [dev $seg/xdn] [dev $slice/xdp] [dev $slice/xdn]]}
    }
    lassign [halves $seg/[lindex $pair 0]] a b
    return [list $a [dev $slice/[lindex $pair 1]] $b]
}

if {"power" in $blocks} {
    foreach stage {1 2 3 4} {
        set specs {}
        foreach k $order {lappend specs {*}[column $k $stage]}
        if {$stage < 4} {
            set like [string trimright [lindex $specs 0 1] a]
            set end [dummy dummy${stage}l $like]
            set specs [list $end {*}$specs [lreplace $end 1 1 dummy${stage}r]]
        }
        row $specs
    }
}

proc devrow {paths} {
    set specs {}
    foreach path $paths {lappend specs [dev $path]}
    row $specs
}

# REPLICA SERVO
# Rint leads the row nearest the slices.
if {"servo" in $blocks} {
    devrow {xreplica/xrint xreplica/xsink xreplica/xnin1 xreplica/xnin2 xreplica/xntail
        xreplica/xnb xreplica/xpl1 xreplica/xpl2}
}

# ERROR AMPLIFIER
# One low row holds the pairs and the folded cascode, so the folding and mirror nodes
# (FA, FB, NA) stay in one channel with short drops and need no trunk. The capacitors
# sit in their own row below, because their height made every drop in a shared row
# about 30 um long. Each input device is split into two halves in ABBA order, so each
# pair shares one centroid.
if {"amp" in $blocks} {
    foreach path {xamp/xfb xamp/xrf1 xamp/xhp xamp/xrf2} {
        lassign [halves $path] a($path) b($path)
    }
    set specs [list [dev xamp/xrhp]]
    lappend specs $a(xamp/xhp) $a(xamp/xrf2) $b(xamp/xrf2) $b(xamp/xhp)
    lappend specs $a(xamp/xfb) $a(xamp/xrf1) $b(xamp/xrf1) $b(xamp/xfb)
    foreach path {xamp/xka xamp/xkb xamp/xsa xamp/xca xamp/xsb xamp/xcb xamp/xmca xamp/xmcb
            xamp/xma xamp/xmb} {
        lappend specs [dev $path]
    }
    row $specs
}

# A PMOS row and an NMOS row for the devices of a block not placed yet
proc typerows {pattern} {
    global devices placed
    set pfets {}
    set nfets {}
    foreach path [lsort [array names devices $pattern]] {
        if {[lsearch -exact $placed $path] >= 0} continue
        set model [lindex $devices($path) 0]
        if {[string match *pfet* $model]} {
            lappend pfets $path
        } elseif {[string match *nfet* $model]} {
            lappend nfets $path
        }
    }
    if {$pfets ne {}} {devrow $pfets}
    if {$nfets ne {}} {devrow $nfets}
}

# AMPLIFIER BIAS AND LOAD COPY
if {"amp" in $blocks} {
    typerows xamp/*
    typerows xcopy/*
}

# VG CLAMP
if {"clamp" in $blocks} {
    typerows xclamp/*
}

# CAPACITORS
if {"caps" in $blocks} {
    devrow {xamp/xchp xamp/xcc xreplica/xcs}
}

# Anything the schematic gained since this floorplan was drawn
set rest {}
foreach path [lsort [array names devices]] {
    if {[lsearch -exact $placed $path] < 0} {lappend rest $path}
}
if {$whole && $rest ne {}} {
    puts "not in the floorplan, placed in a last row: $rest"
    devrow $rest
}

# TRUNKS AND PORTS
if {$whole} {trunks $top_ports}

# OUTPUT
select top cell
puts "lynx_core bbox (um): [lmap v [box values] {expr {$v * 0.005}}]"
writeall force
gds write lynx_core.gds
