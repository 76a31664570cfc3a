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
# lact_reference
# ----------------------------------------------------------------------------
# Every device is a kit cell drawn by Magic's generator, with its own tap
# ring. Each terminal leaves its ring on metal1 to a via1 pad: the left
# diffusion (d) and the gate rise to the channel above the row, the right
# diffusion (s) and the ring (b) fall to the channel below. A channel holds
# one metal3 track a net, and nets that meet in more than one channel join
# on metal4 buses at the right.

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

# half sizes of a drawn device: ring outside and pad rows
proc ringx {l} { expr {$l / 2.0 + 0.8} }
proc ringy {w model} { expr {$w / 2.0 + ([string match p* $model] ? 0.915 : 0.87)} }
proc halfx {l} { expr {$l / 2.0 + 1.6} }
proc halfy {w} { expr {$w / 2.0 + 1.72} }

proc via1pad {x y} {
    rect m1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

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

# placements: name cell x row w l nets
set placed {}
set lvtpitch 7.8
set grouppitch 32.0
set group 0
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
foreach {rowlist row} [list $prow 0 $nrow 1] {
    set x 0.0
    set last 0.0
    foreach {name model w l nets} $rowlist {
        set x [expr {$x + $last + [halfx $l] + 0.6}]
        lappend placed [list $name $model $x $row $w $l $nets]
        set last [halfx $l]
    }
}

# Channel contents: channel k lies below row k. Stubs rising from the row
# below land on the lower tracks and stubs falling from the row above on the
# upper ones, so the two never cross.
array set chan {}
foreach p $placed {
    lassign $p name model x row w l nets
    lassign $nets d g s b
    foreach {net k} [list $d [expr {$row + 1}],u $g [expr {$row + 1}],u $s $row,d $b $row,d] {
        if {![info exists chan($k)] || [lsearch -exact $chan($k) $net] < 0} { lappend chan($k) $net }
    }
}
# Each deep n-well, with its ring and moat, ties to the gate of its 8-unit
# group rather than to vdd. Its 0.43 pF to the group's p-well then rides
# on the follower's own gate, where it adds no load to the source.
set wellnet {t3 g2 g3 g4}
foreach net $wellnet {
    foreach k {2,d 3,d 5,u} {
        if {![info exists chan($k)] || [lsearch -exact $chan($k) $net] < 0} { lappend chan($k) $net }
    }
}

# row and channel heights
set rowhalf {}
for {set row 0} {$row < 5} {incr row} {
    set half 0
    foreach p $placed {
        lassign $p name model x r w l
        if {$r == $row && [halfy $w] > $half} { set half [halfy $w] }
    }
    lappend rowhalf $half
}
set tpitch 1.0
set y 0.0
for {set k 0} {$k <= 5} {incr k} {
    set n 0
    foreach side {u d} {
        if {![info exists chan($k,$side)]} continue
        foreach net [lsort -unique $chan($k,$side)] {
            set track($k,$side,$net) [expr {$y + 1.0 + $n * $tpitch}]
            incr n
        }
    }
    # keep the nfet row clear of the deep n-well
    set height [expr {2.0 + $n * $tpitch}]
    if {$k == 2 && $height < 8.0} { set height 8.0 }
    set y [expr {$y + $height}]
    if {$k < 5} {
        set rowy($k) [expr {$y + [lindex $rowhalf $k]}]
        set y [expr {$y + 2 * [lindex $rowhalf $k]}]
    }
}

load lact_reference -force

# devices, pads and stubs
array unset span
proc stub {net k side x y} {
    global track span
    set yt $track($k,$side,$net)
    rect m2 [expr {$x - 0.2}] [expr {min($y, $yt) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $yt) + 0.2}]
    rect m3 [expr {$x - 0.25}] [expr {$yt - 0.25}] [expr {$x + 0.25}] [expr {$yt + 0.25}]
    rect via2 [expr {$x - 0.15}] [expr {$yt - 0.15}] [expr {$x + 0.15}] [expr {$yt + 0.15}]
    lappend span($k,$side,$net) $x
}

foreach p $placed {
    lassign $p name model x row w l nets
    lassign $nets d g s b
    set y $rowy($row)
    set cell [device $model $w $l]
    load lact_reference
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0

    set rx [expr {[ringx $l] + 0.55}]
    set ry [expr {[ringy $w $model] + 0.55}]
    stub $d [expr {$row + 1}] u [expr {$x - $rx}] $y
    stub $s $row d [expr {$x + $rx}] $y
    stub $g [expr {$row + 1}] u $x [expr {$y + $ry}]
    stub $b $row d $x [expr {$y - $ry}]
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

# tracks out to the buses
set right 0.0
foreach p $placed {
    lassign $p name model x row w l
    set right [expr {max($right, $x + [halfx $l])}]
}
foreach cx $wellx { set right [expr {max($right, $cx + $lvtpitch + 5.0)}] }
set ports {vdd vss nbias pbias pd vref}
set nets {}
foreach key [array names span] {
    lassign [split $key ,] k side net
    if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
}
set inner {}
foreach net [lsort $nets] { if {$net ni $ports} { lappend inner $net } }
set nets [concat $ports $inner]
set busx [expr {$right + 3.0}]
set n 0
foreach net $nets {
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
    if {$net in $ports} { pin $net m4 [expr {$xb - 0.35}] $ya [expr {$xb + 0.35}] $yb }
    incr n
}

finish lact_reference

quit -noprompt
