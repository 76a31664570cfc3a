# ----------------------------------------------------------------------------
# lact_core.tcl   Drawn LACT core cells for Magic
# ----------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#       layout/lact_core.tcl

file mkdir build/layout
file delete {*}[glob -nocomplain build/layout/lact_*.gds]
snap internal

# ----------------------------------------------------------------------------
# Drawing helpers (um)
# ----------------------------------------------------------------------------
proc grid {value} { format %.3f [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

proc finish {cell} {
    select top cell
    gds write build/layout/$cell.gds
}

# ----------------------------------------------------------------------------
# lact_caps
# ----------------------------------------------------------------------------
# Core of 8 x 5 units, point-symmetric about its centre, so every group has
# its centroid there. A = c1p, B = c1n, C = c2p, D = c2n, R = crep, X = dummy.
# A ring of dummies surrounds the core.
load lact_caps -force

set plan {
    {D C B A D C B A}
    {C D R B A R D C}
    {A B X R R X B A}
    {C D R A B R D C}
    {A B C D A B C D}
}
set nets   {A c1p B c1n C c2p D c2n R crep}
set side   24.85
set pitchx 26.20
set pitchy 46.00
set cols   10
set rows   7

# Metal3 bottom plate, all vss, one strip a row joined at the left. The
# channels are left open, so the trunks over them add little to their nodes.
set edge 1.0
set right [expr {($cols - 1) * $pitchx + $side + $edge}]
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitchy}]
    rect m3 [expr {-$edge}] [expr {$y - $edge}] $right [expr {$y + $side + 2.0}]
}
rect m3 [expr {-$edge}] [expr {-$edge}] 3.0 [expr {($rows - 1) * $pitchy + $side + 2.0}]

# Channel above each core row: one metal5 trunk a net. The two sides of an
# integrator never run side by side, because their coupling adds to the
# differential capacitance that the replica does not see, and they sit
# mirrored about crep. Every stub crosses the whole channel, so each unit
# carries the same wire.
set trunk {A 4.3 C 7.7 R 11.1 D 14.5 B 17.9}
set stubtop [expr {$side + 18.9}]
set busx  [expr {$cols * $pitchx + 4.0}]
set bus   {A 0 C 5 R 10 D 15 B 20}
array set reach {}

for {set row 0} {$row < $rows} {incr row} {
    for {set col 0} {$col < $cols} {incr col} {
        set x [expr {$col * $pitchx}]
        set y [expr {$row * $pitchy}]
        if {$row == 0 || $row == $rows - 1 || $col == 0 || $col == $cols - 1} {
            set kind X
        } else {
            set kind [lindex $plan [expr {$rows - 2 - $row}] [expr {$col - 1}]]
        }

        # Unit: capm with one small top-plate contact under its stub. A
        # contact over the whole plate would bring metal4 over the metal3
        # plate, which the extraction counts as 7% more capacitance that
        # the top plate screens in silicon.
        set xm [expr {$x + $side / 2.0}]
        set ytop [expr {$y + $side}]
        rect mimcap $x $y [expr {$x + $side}] $ytop
        rect m4 [expr {$xm - 2.1}] [expr {$ytop - 4.3}] [expr {$xm + 2.1}] [expr {$ytop - 0.1}]
        rect mimcc [expr {$xm - 2.0}] [expr {$ytop - 4.2}] [expr {$xm + 2.0}] [expr {$ytop - 0.2}]
        if {$kind eq "X"} {
            # dummy top plate down to the vss plate
            rect m4 [expr {$xm - 1.0}] [expr {$ytop - 1.0}] [expr {$xm + 1.0}] [expr {$ytop + 2.0}]
            rect via3 [expr {$xm - 0.6}] [expr {$ytop + 0.4}] [expr {$xm + 0.6}] [expr {$ytop + 1.6}]
            continue
        }

        # stub up to the net's trunk
        set yt [expr {$ytop + [dict get $trunk $kind]}]
        rect m4 [expr {$xm - 1.0}] [expr {$ytop - 1.0}] [expr {$xm + 1.0}] [expr {$y + $stubtop}]
        rect via4 [expr {$xm - 0.6}] [expr {$yt - 0.6}] [expr {$xm + 0.6}] [expr {$yt + 0.6}]
        set key $kind,$row
        if {![info exists reach($key)] || $x < $reach($key)} {
            set reach($key) $x
        }
    }
}

# trunks to the vertical metal4 buses at the right
foreach key [array names reach] {
    lassign [split $key ,] kind row
    set yt [expr {$row * $pitchy + $side + [dict get $trunk $kind]}]
    set xb [expr {$busx + [dict get $bus $kind]}]
    rect m5 [expr {$reach($key) + $side / 2.0 - 1.0}] [expr {$yt - 0.8}] [expr {$xb + 1.0}] [expr {$yt + 0.8}]
    rect via4 [expr {$xb - 0.6}] [expr {$yt - 0.6}] [expr {$xb + 0.6}] [expr {$yt + 0.6}]
    lappend span($kind) $yt
}
foreach {kind net} $nets {
    set xb [expr {$busx + [dict get $bus $kind]}]
    set y0 [tcl::mathfunc::min {*}$span($kind)]
    set y1 [tcl::mathfunc::max {*}$span($kind)]
    rect m4 [expr {$xb - 1.0}] [expr {$y0 - 1.0}] [expr {$xb + 1.0}] [expr {$y1 + 1.0}]
    pin $net m4 [expr {$xb - 1.0}] [expr {$y0 - 1.0}] [expr {$xb + 1.0}] [expr {$y0 + 1.0}]
}
pin vss m3 [expr {-$edge}] [expr {-$edge}] [expr {-$edge + 2.0}] [expr {-$edge + 2.0}]

finish lact_caps

# ----------------------------------------------------------------------------
# Rows of kit devices
# ----------------------------------------------------------------------------
# Every device is a kit cell drawn by Magic's generator, with its own tap
# ring. Each terminal leaves its ring on metal1 to a via1 pad: the left
# diffusion (d) and the gate rise to the channel above the row, the right
# diffusion (s) and the ring (b) fall to the channel below. A channel holds
# one metal3 track a net, and every net joins its tracks on a metal4 bus at
# the right, labelled with its name.

proc device {model w l} {
    set cell ${model}_[string map {. p} $w]_[string map {. p} $l]
    if {[cellname list exists $cell] == 0} {
        load $cell -force
        box 0 0 0 0
        set params [dict merge [sky130::sky130_fd_pr__${model}_defaults] [list w $w l $l nf 1 guard 1]]
        sky130::sky130_fd_pr__${model}_draw $params

        # terminals out to via1 pads: diffusions to the sides, gate up
        # through the ring, ring down
        set rx [expr {[ringx $l] + 0.55}]
        set ry [expr {[ringy $w $model] + 0.55}]
        set inner [expr {$l / 2.0 + 0.03}]
        rect m1 [expr {-$rx}] -0.15 [expr {-$inner}] 0.15
        rect m1 $inner -0.15 $rx 0.15
        via1pad [expr {-$rx}] 0
        via1pad $rx 0
        rect m1 -0.145 [expr {$w / 2.0 + 0.2}] 0.145 $ry
        rect m1 -0.2 [expr {-$w / 2.0 - 0.39}] 0.2 [expr {-$w / 2.0 - 0.16}]
        via1pad 0 $ry
        set rb [expr {-[ringy $w $model]}]
        rect li -0.2 [expr {$rb - 0.8}] 0.2 [expr {$rb + 0.1}]
        rect viali -0.2 [expr {$rb - 0.68}] 0.2 [expr {$rb - 0.42}]
        via1pad 0 [expr {-$ry}]
    }
    return $cell
}

# res_high_po of w = 0.35 um folded into bars of equal length in one ring,
# joined in series at alternate ends. Both ends leave below the ring and
# the ring above it.
proc resistor {l} {
    set bars [bars $l]
    set cell res_high_po_[string map {. p} $l]
    if {[cellname list exists $cell] == 0} {
        load $cell -force
        box 0 0 0 0
        set bar [expr {double($l) / $bars}]
        set params [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [list l $bar nx $bars guard 1]]
        sky130::sky130_fd_pr__res_high_po_0p35_draw $params

        set xe [expr {($bars - 1) * 0.415}]
        set ye [expr {$bar / 2.0 + 1.0}]
        for {set i 0} {$i < $bars - 1} {incr i} {
            set x [expr {$i * 0.83 - $xe}]
            set y [expr {$i % 2 ? -$ye : $ye}]
            rect li [expr {$x - 0.175}] [expr {$y - 0.3}] [expr {$x + 1.005}] [expr {$y + 0.3}]
        }
        set ry [expr {[resy $l] + 0.55}]
        foreach x [list [expr {-$xe}] $xe] {
            rect viali [expr {$x - 0.085}] [expr {-$ye - 0.17}] [expr {$x + 0.085}] [expr {-$ye + 0.17}]
            rect m1 [expr {$x - 0.145}] [expr {-$ry}] [expr {$x + 0.145}] [expr {-$ye + 0.23}]
            via1pad $x [expr {-$ry}]
        }
        set rb [resy $l]
        rect li -0.2 [expr {$rb - 0.1}] 0.2 [expr {$rb + 0.8}]
        rect viali -0.2 [expr {$rb + 0.42}] 0.2 [expr {$rb + 0.68}]
        via1pad 0 $ry
    }
    return $cell
}

# half sizes of a drawn device: ring outside and pad rows
proc ringx {l} { expr {$l / 2.0 + 0.8} }
proc ringy {w model} { expr {$w / 2.0 + ([string match p* $model] ? 0.915 : 0.87)} }
proc halfx {l} { expr {$l / 2.0 + 1.6} }
proc halfy {w} { expr {$w / 2.0 + 1.72} }
proc bars {l} { expr {$l > 100 ? 4 : 2} }
proc resx {l} { expr {([bars $l] - 1) * 0.415 + 0.825} }
proc resy {l} { expr {double($l) / [bars $l] / 2.0 + 2.73} }

proc extent {model w l} {
    if {$model eq "res_high_po"} {
        return [list [expr {[resx $l] + 0.8}] [expr {[resy $l] + 0.85}]]
    }
    return [list [halfx $l] [halfy $w]]
}

# terminal pads: net, offset from the device centre, channel above or below
proc terminals {model w l nets} {
    if {$model eq "res_high_po"} {
        lassign $nets r0 r1 b
        set xe [expr {([bars $l] - 1) * 0.415}]
        set ry [expr {[resy $l] + 0.55}]
        return [list $r0 [expr {-$xe}] [expr {-$ry}] d $r1 $xe [expr {-$ry}] d $b 0 $ry u]
    }
    lassign $nets d g s b
    set rx [expr {[ringx $l] + 0.55}]
    set ry [expr {[ringy $w $model] + 0.55}]
    return [list $d [expr {-$rx}] 0 u $s $rx 0 d $g 0 $ry u $b 0 [expr {-$ry}] d]
}

# tracks and buses in the order of the cell's list where it sets one
proc arrange {nets} {
    global order
    set nets [lsort -unique $nets]
    if {![info exists order]} { return $nets }
    return [lsort -command {apply {{a b} {
        global order
        expr {[lsearch -exact $order $a] - [lsearch -exact $order $b]}
    }}} $nets]
}

proc via1pad {x y} {
    rect m1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Sequential placement of one row: name model w l nets, left to right
proc row {list row {x 0.0}} {
    set placed {}
    set last 0.0
    foreach {name model w l nets} $list {
        set half [lindex [extent $model $w $l] 0]
        set x [expr {$x + $last + $half + 0.6}]
        lappend placed [list $name $model $x $row $w $l $nets]
        set last $half
    }
    return $placed
}

# Channel k lies below row k. Stubs rising from the row below land on the
# lower tracks and stubs falling from the row above on the upper ones, so
# the two never cross. Extra entries {net k side} add well taps; channel
# clear is kept 8 um tall to hold the rows below clear of the deep n-well.
proc channels {placed extra clear} {
    global chan track rowy
    array unset chan
    array unset track
    array unset rowy
    set rows 0
    foreach p $placed {
        lassign $p name model x row w l nets
        set rows [expr {max($rows, $row + 1)}]
        foreach {net dx dy side} [terminals $model $w $l $nets] {
            set k [expr {$side eq "u" ? $row + 1 : $row}],$side
            if {![info exists chan($k)] || [lsearch -exact $chan($k) $net] < 0} { lappend chan($k) $net }
        }
    }
    foreach {net k side} $extra {
        if {![info exists chan($k,$side)] || [lsearch -exact $chan($k,$side) $net] < 0} { lappend chan($k,$side) $net }
    }

    # row and channel heights
    set rowhalf {}
    for {set row 0} {$row < $rows} {incr row} {
        set half 0
        foreach p $placed {
            lassign $p name model x r w l
            set h [lindex [extent $model $w $l] 1]
            if {$r == $row && $h > $half} { set half $h }
        }
        lappend rowhalf $half
    }
    set y 0.0
    for {set k 0} {$k <= $rows} {incr k} {
        set n 0
        foreach side {u d} {
            if {![info exists chan($k,$side)]} continue
            foreach net [arrange $chan($k,$side)] {
                set track($k,$side,$net) [expr {$y + 1.0 + $n * 1.0}]
                incr n
            }
        }
        set height [expr {2.0 + $n * 1.0}]
        if {$k == $clear && $height < 8.0} { set height 8.0 }
        set y [expr {$y + $height}]
        if {$k < $rows} {
            set rowy($k) [expr {$y + [lindex $rowhalf $k]}]
            set y [expr {$y + 2 * [lindex $rowhalf $k]}]
        }
    }
}

proc stub {net k side x y} {
    global track span
    set yt $track($k,$side,$net)
    rect m2 [expr {$x - 0.2}] [expr {min($y, $yt) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $yt) + 0.2}]
    rect m3 [expr {$x - 0.25}] [expr {$yt - 0.25}] [expr {$x + 0.25}] [expr {$yt + 0.25}]
    rect via2 [expr {$x - 0.15}] [expr {$yt - 0.15}] [expr {$x + 0.15}] [expr {$yt + 0.15}]
    lappend span($k,$side,$net) $x
}

# devices, pads and stubs
proc place {top placed} {
    global rowy span
    array unset span
    foreach p $placed {
        lassign $p name model x row w l nets
        set y $rowy($row)
        set cell [expr {$model eq "res_high_po" ? [resistor $l] : [device $model $w $l]}]
        load $top
        box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
        getcell $cell child 0 0
        foreach {net dx dy side} [terminals $model $w $l $nets] {
            stub $net [expr {$side eq "u" ? $row + 1 : $row}] $side [expr {$x + $dx}] [expr {$y + $dy}]
        }
    }
}

proc ntap {net x y k side} {
    rect nsd [expr {$x - 0.5}] [expr {$y - 0.2}] [expr {$x + 0.5}] [expr {$y + 0.2}]
    rect nsc [expr {$x - 0.3}] [expr {$y - 0.085}] [expr {$x + 0.3}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.45}] [expr {$y - 0.085}] [expr {$x - 0.3}] [expr {$y + 0.085}]
    rect li [expr {$x + 0.3}] [expr {$y - 0.085}] [expr {$x + 0.45}] [expr {$y + 0.085}]
    rect viali [expr {$x - 0.2}] [expr {$y - 0.085}] [expr {$x + 0.2}] [expr {$y + 0.085}]
    via1pad $x $y
    stub $net $k $side $x $y
}

# tracks out to the buses right of x, ports first
proc buses {ports x} {
    global track span
    set nets {}
    foreach key [array names span] {
        lassign [split $key ,] k side net
        if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
    }
    set inner {}
    foreach net [arrange $nets] { if {$net ni $ports} { lappend inner $net } }
    set busx [expr {$x + 3.0}]
    set n 0
    foreach net [concat $ports $inner] {
        set xb [expr {$busx + $n * 1.6}]
        set ys {}
        foreach key [array names span *,$net] {
            set yt $track($key)
            rect m3 [expr {[tcl::mathfunc::min {*}$span($key)] - 0.25}] [expr {$yt - 0.25}] [expr {$xb + 0.35}] [expr {$yt + 0.25}]
            rect via3 [expr {$xb - 0.2}] [expr {$yt - 0.2}] [expr {$xb + 0.2}] [expr {$yt + 0.2}]
            lappend ys $yt
        }
        set ya [expr {[tcl::mathfunc::min {*}$ys] - 0.35}]
        set yb [expr {[tcl::mathfunc::max {*}$ys] + 0.35}]
        rect m4 [expr {$xb - 0.35}] $ya [expr {$xb + 0.35}] $yb
        if {$net in $ports} {
            pin $net m4 [expr {$xb - 0.35}] $ya [expr {$xb + 0.35}] $yb
        } else {
            box [grid [expr {$xb - 0.35}]]um [grid $ya]um [grid [expr {$xb + 0.35}]]um [grid $yb]um
            label $net c m4
        }
        incr n
    }
}

proc right {placed} {
    set right 0.0
    foreach p $placed {
        lassign $p name model x row w l
        set right [expr {max($right, $x + [lindex [extent $model $w $l] 0])}]
    }
    return $right
}

# ----------------------------------------------------------------------------
# lact_reference
# ----------------------------------------------------------------------------
# d g s b of every device, by row from the bottom; lvt groups are 3 x 3
# with the one-unit device at the centre
set lvt {
    M2  {g1 g1 vss vss}   M27 {t3 t3 vref vref}
    M1  {g2 g2 g1 g1}     M3  {x g2 t1 t1}
    M35 {g3 g3 t1 t1}     M11 {x g3 t2 t2}
    M36 {g4 g4 t2 t2}     M19 {x g4 t3 t3}
}
set prow {
    M53 pfet_01v8 8 16 {fa fa vdd vdd}     M54 pfet_01v8 8 16 {g2 fa vdd vdd}
    M55 pfet_01v8 8 16 {fc fc vdd vdd}     M56 pfet_01v8 8 16 {g3 fc vdd vdd}
    M57 pfet_01v8 8 16 {fd fd vdd vdd}     M58 pfet_01v8 8 16 {g4 fd vdd vdd}
    M59 pfet_01v8 4 4 {x pb vdd vdd}       M60 pfet_01v8 4 4 {x pb vdd vdd}
    M61 pfet_01v8 4 4 {x pb vdd vdd}       M62 pfet_01v8 4 4 {x pb vdd vdd}
    M75 pfet_01v8 4 4 {x pb vdd vdd}       M76 pfet_01v8 4 4 {x pb vdd vdd}
    M77 pfet_01v8 4 4 {x pb vdd vdd}       M78 pfet_01v8 4 4 {x pb vdd vdd}
    M63 pfet_01v8 10 0.15 {vss g1 x x}     M64 pfet_01v8 1 0.15 {pdb pd vdd vdd}
    M69 pfet_01v8 1 0.5 {pb pdb vdd vdd}   M70 pfet_01v8 1 0.5 {fa pdb vdd vdd}
    M71 pfet_01v8 1 0.5 {fc pdb vdd vdd}   M72 pfet_01v8 1 0.5 {fd pdb vdd vdd}
}
# the lower device of each sink pair is turned, so the node between them
# falls to the same channel from both
set nrow {
    M37 nfet_01v8 8 4 {t1 nb sa1 vss}      M38 nfet_01v8 8 4 {vss nb sa1 vss}
    M39 nfet_01v8 8 4 {t1 nb sb1 vss}      M40 nfet_01v8 8 4 {vss nb sb1 vss}
    M41 nfet_01v8 8 4 {t2 nb sc1 vss}      M42 nfet_01v8 8 4 {vss nb sc1 vss}
    M43 nfet_01v8 8 4 {t2 nb sd1 vss}      M44 nfet_01v8 8 4 {vss nb sd1 vss}
    M45 nfet_01v8 8 4 {vref nb se1 vss}    M46 nfet_01v8 8 4 {vss nb se1 vss}
    M47 nfet_01v8 8 4 {fa nb sf1 vss}      M48 nfet_01v8 8 4 {vss nb sf1 vss}
    M49 nfet_01v8 8 4 {fc nb sg1 vss}      M50 nfet_01v8 8 4 {vss nb sg1 vss}
    M51 nfet_01v8 8 4 {fd nb sh1 vss}      M52 nfet_01v8 8 4 {vss nb sh1 vss}
    M65 nfet_01v8 0.5 0.15 {pdb pd vss vss}  M66 nfet_01v8 0.5 0.5 {nbias pdb nb vss}
    M67 nfet_01v8 0.5 0.5 {nb pd vss vss}    M68 nfet_01v8 0.5 0.5 {pbias pdb pb vss}
    M73 nfet_01v8 0.42 0.5 {vref pd vss vss}
}

# placements: name model x row w l nets
set placed {}
set lvtpitch 7.8
set grouppitch 32.0
set group 0
set wellx {}
foreach {centre cnets first onets} $lvt {
    set cx [expr {12.0 + $group * $grouppitch}]
    set unit [string range $first 1 end]
    for {set row 0} {$row < 3} {incr row} {
        for {set col -1} {$col <= 1} {incr col} {
            set x [expr {$cx + $col * $lvtpitch}]
            if {$row == 1 && $col == 0} {
                lappend placed [list $centre nfet_01v8_lvt $x [expr {$row + 2}] 40 4 $cnets]
            } else {
                lappend placed [list M$unit nfet_01v8_lvt $x [expr {$row + 2}] 40 4 $onets]
                incr unit
            }
        }
    }
    lappend wellx $cx
    incr group
}
set placed [concat $placed [row $prow 0] [row $nrow 1]]

# Each deep n-well, with its ring and moat, ties to the gate of its 8-unit
# group rather than to vdd. Its 0.43 pF to the group's p-well then rides
# on the follower's own gate, where it adds no load to the source.
set wellnet {t3 g2 g3 g4}
set extra {}
foreach net $wellnet { lappend extra $net 2 d $net 3 d $net 5 u }
channels $placed $extra 2

load lact_reference -force
place lact_reference $placed

# isolated p-wells: deep n-well with its n-well ring, and an n-well moat
# that parts the centre device's well from the outer eight
set y0 [expr {$rowy(2) - 21.05 - 0.3 - 1.03}]
set y1 [expr {$rowy(4) + 21.05 + 0.3 + 1.03}]
foreach cx $wellx net $wellnet {
    set x0 [expr {$cx - $lvtpitch - 2.98 - 0.3 - 1.03}]
    set x1 [expr {$cx + $lvtpitch + 2.98 + 0.3 + 1.03}]
    rect dnwell $x0 $y0 $x1 $y1
    rect nwell [expr {$x0 - 0.4}] [expr {$y0 - 0.4}] [expr {$x1 + 0.4}] [expr {$y0 + 1.03}]
    rect nwell [expr {$x0 - 0.4}] [expr {$y1 - 1.03}] [expr {$x1 + 0.4}] [expr {$y1 + 0.4}]
    rect nwell [expr {$x0 - 0.4}] [expr {$y0 - 0.4}] [expr {$x0 + 1.03}] [expr {$y1 + 0.4}]
    rect nwell [expr {$x1 - 1.03}] [expr {$y0 - 0.4}] [expr {$x1 + 0.4}] [expr {$y1 + 0.4}]

    set cy $rowy(3)
    set mx0 [expr {$cx - 2.98 - 0.3}]
    set mx1 [expr {$cx + 2.98 + 0.3}]
    set my0 [expr {$cy - 21.05 - 0.3}]
    set my1 [expr {$cy + 21.05 + 0.3}]
    rect nwell [expr {$mx0 - 1.0}] [expr {$my0 - 1.0}] [expr {$mx1 + 1.0}] $my0
    rect nwell [expr {$mx0 - 1.0}] $my1 [expr {$mx1 + 1.0}] [expr {$my1 + 1.0}]
    rect nwell [expr {$mx0 - 1.0}] $my0 $mx0 $my1
    rect nwell $mx1 $my0 [expr {$mx1 + 1.0}] $my1

    # taps all round the ring, and in the moat
    ntap $net [expr {$cx + 1.8}] [expr {$y0 + 0.315}] 2 d
    ntap $net [expr {$cx + 1.8}] [expr {$y1 - 0.315}] 5 u
    foreach row {2 3 4} {
        ntap $net [expr {$x0 + 0.315}] $rowy($row) 5 u
        ntap $net [expr {$x1 - 0.315}] $rowy($row) 5 u
    }
    ntap $net [expr {$cx - 1.8}] [expr {$my0 - 0.5}] 3 d
}

set right [right $placed]
foreach cx $wellx { set right [expr {max($right, $cx + $lvtpitch + 5.0)}] }
buses {vdd vss nbias pbias pd vref} $right

finish lact_reference

# ----------------------------------------------------------------------------
# lact_integrator
# ----------------------------------------------------------------------------
# Loop units in one row, the p and n device of each loop position side by
# side and the pairs alternating p n, n p, so both halves have their
# centroid at the row's middle. The level stack and followers sit in the
# row above with the diode level shifts. A dummy unit closes each end of
# both rows, and the neutralisers sit beside the charging devices. Both
# rows share one deep n-well at vdd, and an n-well sheet over it leaves
# each unit a p-well of its own, tied by its ring to its body net, so
# every unit is drawn alike whatever its body.
set loop {
    DUM1 {vss vss vss vss}
    MINp {inp inp vss vss}       MINn {inn inn vss vss}
    MAn  {iafn iafn inn inn}     MAp  {iafp iafp inp inp}
    MBp  {vdl iafp dp dp}        MBn  {vdl iafn dn dn}
    MCn  {iagn iagn dn dn}       MCp  {iagp iagp dp dp}
    MDp  {vdl iagp cp cp}        MDn  {vdl iagn cn cn}
    MNn  {cp iagn cp cp}         MNp  {cn iagp cn cn}
    MXp  {cn cp vss vss}         MXn  {cp cn vss vss}
    MOn  {ocn cn vss vss}        MOp  {ocp cp vss vss}
    MKp  {odp iagn ocp ocp}      MKn  {odn iagp ocn ocn}
    DUM2 {vss vss vss vss}
}
# neutraliser width, a capacitor rather than a loop unit
set neutral {MNn 24 MNp 24}
set stack {
    DUM3 {vss vss vss vss}
    MFp  {vdd odp pgp pgp}       MCBp {pgp odp pgp pgp}
    MSF1 {vdd s3 vdl vdl}        MSF2 {vdd s3 vdl vdl}
    MS1  {s1 s1 vss vss}         MS2  {s2 s2 s1 s1}
    MS3  {s3 s3 s2 s2}           MSF3 {vdd s3 vdl vdl}
    MSF4 {vdd s3 vdl vdl}        MCBn {pgn odn pgn pgn}
    MFn  {vdd odn pgn pgn}
    DUM4 {vss vss vss vss}
}
# mirrors, sinks and resistors mirrored about the middle of their rows,
# the sink diodes at the centre and the output diodes' units at the ends
set prow {
    MPDp1 pfet_01v8 10 2 {odp pgp vdd vdd}    MPDn1 pfet_01v8 10 2 {odn pgn vdd vdd}
    MPAp  pfet_01v8 10 2 {outpa pgp vdd vdd}  MPAn  pfet_01v8 10 2 {outna pgn vdd vdd}
    MPBn  pfet_01v8 10 2 {outnb pgn vdd vdd}  MPBp  pfet_01v8 10 2 {outpb pgp vdd vdd}
    MPDn2 pfet_01v8 10 2 {odn pgn vdd vdd}    MPDp2 pfet_01v8 10 2 {odp pgp vdd vdd}
    MPS   pfet_01v8 4 4 {s3 pbias vdd vdd}    MENP  pfet_01v8 1 0.5 {enb en vdd vdd}
    MPF   pfet_01v8 0.5 4 {fb pbias vdd vdd}
}
set nrow {
    MSAP nfet_01v8 8 8 {inp ix deg_msap vss}      MSXP nfet_01v8 8 8 {cp ix deg_msxp vss}
    MSBP nfet_01v8 32.5 8 {dp ib deg_msbp vss}    MSXD nfet_01v8 8 8 {ix ix deg_msxd vss}
    MSBD nfet_01v8 16 8 {ib ib deg_msbd vss}      MSBN nfet_01v8 32.5 8 {dn ib deg_msbn vss}
    MSXN nfet_01v8 8 8 {cn ix deg_msxn vss}       MSAN nfet_01v8 8 8 {inn ix deg_msan vss}
    MDSP nfet_01v8 1 1 {cp enb vss vss}           MDSN nfet_01v8 1 1 {cn enb vss vss}
    MENN nfet_01v8 1 0.5 {enb en vss vss}
    MFSp nfet_01v8 2 4 {pgp fb vss vss}          MFD  nfet_01v8 4 4 {fb fb vss vss}
    MFSn nfet_01v8 2 4 {pgn fb vss vss}
}
set rrow {
    RDSAP res_high_po 0.35 193 {vss deg_msap vss}    RDSXP res_high_po 0.35 193 {vss deg_msxp vss}
    RDSBP res_high_po 0.35 95 {vss deg_msbp vss}     RDSXD res_high_po 0.35 193 {vss deg_msxd vss}
    RDSBD res_high_po 0.35 193 {vss deg_msbd vss}    RDSBN res_high_po 0.35 95 {vss deg_msbn vss}
    RDSXN res_high_po 0.35 193 {vss deg_msxn vss}    RDSAN res_high_po 0.35 193 {vss deg_msan vss}
}

# placements: name model x row w l nets
set left 6.0
set placed [concat [row $prow 0 $left] [row $nrow 1 $left] [row $rrow 2 $left]]
set units {}
set n 0
foreach {name nets} $loop {
    set x [expr {$left + 4.31 + $n * $lvtpitch}]
    set w [expr {[dict exists $neutral $name] ? [dict get $neutral $name] : 40}]
    lappend placed [list $name nfet_01v8_lvt $x 3 $w 4 $nets]
    lappend units $x 3 $w
    incr n
}
set loopcount $n
set n 0
foreach {name nets} $stack {
    set x [expr {$left + 4.31 + (($loopcount - [llength $stack] / 2) / 2.0 + $n) * $lvtpitch}]
    lappend placed [list $name nfet_01v8_lvt $x 4 40 4 $nets]
    lappend units $x 4 40
    incr n
}
set x0 $left
set x1 [expr {$left + 8.62 + ($loopcount - 1) * $lvtpitch}]

# The p nets take the lower tracks and buses and the n nets the upper
# ones, in the same sequence, so that no two nets of a pair run side by
# side. Their coupling would add to the differential capacitance that the
# replica does not see.
set order {
    inp iafp iagp dp cp ocp odp pgp outpa outpb deg_msap deg_msxp deg_msbp
    vdd vss vdl s1 s2 s3 ix ib deg_msxd deg_msbd pbias fb en enb
    inn iafn iagn dn cn ocn odn pgn outna outnb deg_msan deg_msxn deg_msbn
}
set extra {vdd 5 u}
channels $placed $extra 3

load lact_integrator -force
place lact_integrator $placed

# deep n-well and n-well sheet, one p-well hole a unit, 0.3 um clear of
# the unit's tap ring and 1.03 um inside the deep n-well's edge
set y0 [expr {$rowy(3) - 21.35 - 1.03}]
set y1 [expr {$rowy(4) + 21.35 + 1.03}]
rect dnwell $x0 $y0 $x1 $y1
rect nwell [expr {$x0 - 0.4}] [expr {$y0 - 0.4}] [expr {$x1 + 0.4}] [expr {$y1 + 0.4}]
foreach {x row w} $units {
    set hy [expr {$w / 2.0 + 1.35}]
    box [grid [expr {$x - 3.28}]]um [grid [expr {$rowy($row) - $hy}]]um [grid [expr {$x + 3.28}]]um [grid [expr {$rowy($row) + $hy}]]um
    erase nwell
}
foreach row {3 4} {
    ntap vdd [expr {$x0 + 0.315}] $rowy($row) 5 u
    ntap vdd [expr {$x1 - 0.315}] $rowy($row) 5 u
}

buses {inp iafp iagp cp outpa outpb vdd vss ix ib pbias en inn iafn iagn cn outna outnb} \
    [expr {max([right $placed], $x1 + 1.0)}]

finish lact_integrator

quit -noprompt
