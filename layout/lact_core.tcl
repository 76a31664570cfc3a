# ----------------------------------------------------------------------------
# lact_core.tcl   Drawn LACT core cells for Magic
# ----------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#       layout/lact_core.tcl

file mkdir build/layout
file delete {*}[glob -nocomplain build/layout/lact_*.gds build/layout/lact_*.mag]
snap internal

# ----------------------------------------------------------------------------
# Drawing helpers (um)
# ----------------------------------------------------------------------------
proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

proc finish {cell} {
    select top cell
    drc check
    drc catchup
    drc count total
    gds write build/layout/$cell.gds
    save build/layout/$cell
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

# one metal3 bottom plate, all vss
set edge 1.0
rect m3 [expr {-$edge}] [expr {-$edge}] \
    [expr {($cols - 1) * $pitchx + $side + $edge}] [expr {($rows - 1) * $pitchy + $side + 4.0}]

# Channel above each core row: one metal5 trunk a net. The two sides of an
# integrator never run side by side, because their coupling adds to the
# differential capacitance that the replica does not see, and they sit
# mirrored about crep. Every stub crosses the whole channel, so each unit
# carries the same wire.
set trunk {A 2.175 C 6.375 R 10.575 D 14.775 B 18.975}
set stubtop [expr {$side + 19.975}]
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

        # unit: capm with its top-plate contact
        rect mimcap $x $y [expr {$x + $side}] [expr {$y + $side}]
        rect m4 [expr {$x + 0.195}] [expr {$y + 0.195}] [expr {$x + $side - 0.195}] [expr {$y + $side - 0.195}]
        rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $side - 0.2}] [expr {$y + $side - 0.2}]

        set xm [expr {$x + $side / 2.0}]
        set ytop [expr {$y + $side}]
        if {$kind eq "X"} {
            # dummy top plate down to the vss plate
            rect m4 [expr {$xm - 1.0}] [expr {$ytop - 1.0}] [expr {$xm + 1.0}] [expr {$ytop + 3.0}]
            rect via3 [expr {$xm - 0.6}] [expr {$ytop + 1.4}] [expr {$xm + 0.6}] [expr {$ytop + 2.6}]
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

quit -noprompt
