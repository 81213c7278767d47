# ----------------------------------------------------------------------------------------------
# core.tcl: the drawn cells from the kit's device generators
# ----------------------------------------------------------------------------------------------
# Every device size is read from build/netlist/CELL.spice, so a size is set in the schematic only.
# Units are um. CORE_CELLS in the environment limits the run to some cells.

set root [file normalize [file join [file dirname [info script]] ..]]
set cells {sw drv_out drv_pre bank buf18 ls25 pdrx mod}
if {[info exists env(CORE_CELLS)]} {set cells $env(CORE_CELLS)}
file mkdir $root/build/gds

# ---- the netlist: devs(NAME) = {nodes model params}, numeric params only; order = names as listed
proc readnet {cell} {
    global root devs order
    array unset devs
    set order {}
    set f [open $root/build/netlist/$cell.spice]
    set txt [read $f]
    close $f
    regsub -all {\n\+} $txt { } txt
    foreach line [split $txt \n] {
        if {![regexp {^X(\S+)\s+(.*)$} $line -> name rest]} continue
        set nodes {}
        set model ""
        set pars [dict create]
        foreach t [regexp -all -inline {\S+} $rest] {
            if {[regexp {^sky130_fd_pr__(\S+)$} $t -> model]} continue
            if {$model eq ""} {lappend nodes $t} elseif {[regexp {^(\w+)=([-+0-9.eE]+)$} $t -> k v]} {
                dict set pars $k $v
            }
        }
        set devs($name) [list $nodes $model $pars]
        lappend order $name
    }
}
proc P {name key} {global devs; return [dict get [lindex $devs($name) 2] $key]}
proc nodes {name} {global devs; return [lindex $devs($name) 0]}
proc model {name} {global devs; return [lindex $devs($name) 1]}
# the device of a model (a glob pattern) whose terminal number i is on net
proc find {mod i net} {
    global order
    foreach d $order {if {[string match $mod [model $d]] && [lindex [nodes $d] $i] eq $net} {return $d}}
    error "no $mod with terminal $i on $net"
}

# ---- drawing: coordinates in um, snapped to the 5 nm grid
proc g {v} {return [expr {round($v * 200.0) / 200.0}]}
proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1,$x2)}]]um [g [expr {min($y1,$y2)}]]um \
        [g [expr {max($x1,$x2)}]]um [g [expr {max($y1,$y2)}]]um
    paint $layer
}
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
# place the selected instance with its bounding-box centre at (cx, cy)
proc centre {inst cx cy} {
    select cell $inst
    lassign [box values] a b c d
    move to [g [expr {$cx - [magic::i2u [expr {($c - $a) / 2.0}]]}]]um \
        [g [expr {$cy - [magic::i2u [expr {($d - $b) / 2.0}]]}]]um
    select clear
}

# A MOS device from the netlist, every finger's gate contacted at both ends, in its own guard ring.
# The offsets are the kit generator's (sky130A.tcl, mos_draw), beyond the finger's half width h
# (y) or the outer source/drain stripe (x): gate pad inner edge, gate bus outer edge (kept 0.14 from
# the ring's metal), guard-ring centre in y and in x, and the least gate pitch of multi-finger
# devices (the generator's min_effl): S/D stripes lie at a pitch of max(L, that) + 0.29.
array set K {
    nfet_g5v0d10v5 {0.16 0.65 0.965 0.67 0}
    pfet_g5v0d10v5 {0.205 0.70 1.01 0.67 0}
    nfet_01v8      {0.16 0.50 0.785 0.57 0.185}
    pfet_01v8      {0.205 0.55 0.83 0.57 0.19}
}
# With "cut top" or "cut bot" the fingers' gates are contacted at the other end only: the generator
# then draws the ring closer on the cut side by the gate pad's height S (measured on its output).
array set S {nfet_g5v0d10v5 0.31 pfet_g5v0d10v5 0.35}
proc dev {name cx cy args} {
    global K S
    set L [P $name L]
    set nf [P $name nf]
    set wf [expr {double([P $name W]) / $nf}]
    set mod [model $name]
    set cut ""
    if {[set i [lsearch -exact $args cut]] >= 0} {
        set cut [lindex $args $i+1]
        set args [lreplace $args $i $i+1]
    }
    set tc [expr {$cut ne "top"}]
    set bc [expr {$cut ne "bot"}]
    set s [expr {$cut eq "" ? 0 : $S($mod)}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$mod $name w $wf l $L nf $nf m [P $name m] \
        guard 1 topc $tc botc $bc {*}$args
    centre $name $cx [expr {$cy + ($tc - $bc) * $s / 2.0}]
    lassign $K($mod) gpi gbo ry rx effl
    set p [expr {($nf > 1 ? max($L, $effl) : $L) + 0.29}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {lappend xs [expr {$cx + ($k - $nf / 2.0) * $p}]}
    set h [expr {$wf / 2.0}]
    return [dict create cx $cx cy $cy h $h L $L nf $nf p $p xs $xs gpi $gpi gbo $gbo \
                ry [expr {$h + $ry}] rx [expr {$nf / 2.0 * $p + $rx}] \
                ryt [expr {$h + $ry - (1 - $tc) * $s}] ryb [expr {$h + $ry - (1 - $bc) * $s}]]
}
# S/D stripes: a via1 along each, and an m2 strap from it to y = ys (sources: even stripes, the
# outer ones included) or y = yd (drains: odd stripes, each shared by two fingers). With half = 1
# each stripe is strapped only on the half that faces its rail, so that no m2 drain strap runs
# beside a source strap (less drain capacitance, at a little more m1 resistance on the far half).
# With half = 2 the m1 stripe keeps its whole length and only the via1 and the m2 strap are halved.
proc sd {d ys yd {half 0} {w2 0.3}} {
    dict with d {
        set k 0
        foreach x $xs {
            set to [expr {$k % 2 ? $yd : $ys}]
            set up [expr {$to > $cy}]
            set y1 [expr {$half && $up ? $cy + 0.2 : $cy - $h}]
            set y2 [expr {$half && !$up ? $cy - 0.2 : $cy + $h}]
            if {$half == 2} {
                rect m1 [expr {$x - 0.145}] [expr {$cy - $h}] [expr {$x + 0.145}] [expr {$cy + $h}]
            } else {
                rect m1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
            }
            rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.06}] [expr {$x + 0.13}] [expr {$y2 - 0.06}]
            rect m2 [expr {$x - $w2 / 2}] [expr {$up ? $y1 : $y2}] [expr {$x + $w2 / 2}] $to
            incr k
        }
    }
}
# m1 buses over the gate pads at both ends (or at one: ends = top or bot), out to x = xs (where a
# strap joins them, either side):
# as high as the pads, or with wide = 1 (the switch's bus) out to 0.14 from the ring's metal
proc gates {d xs_ {wide 0} {ends both}} {
    dict with d {
        set xa [expr {min($xs_, [lindex $xs 0] + 0.165)}]
        set xb [expr {max($xs_, [lindex $xs end] - 0.165)}]
        set yo [expr {$wide ? $gbo : $gpi + 0.23}]
        if {$ends ne "bot"} {rect m1 $xa [expr {$cy + $h + $gpi}] $xb [expr {$cy + $h + $yo}]}
        if {$ends ne "top"} {rect m1 $xa [expr {$cy - $h - $gpi}] $xb [expr {$cy - $h - $yo}]}
    }
}
# a via1 strip, with its m2, on the guard ring's metal side (drawn by the generator with viagt/viagb 100)
proc ringvia {d side} {
    dict with d {
        set y [expr {$side eq "top" ? [top $d] : [bot $d]}]
        rect m1 [expr {$cx - $rx + 0.34}] [expr {$y - 0.13}] [expr {$cx + $rx - 0.34}] [expr {$y + 0.13}]
        rect via1 [expr {$cx - $rx + 0.4}] [expr {$y - 0.13}] [expr {$cx + $rx - 0.4}] [expr {$y + 0.13}]
        rect m2 [expr {$cx - $rx + 0.34}] [expr {$y - 0.2}] [expr {$cx + $rx - 0.34}] [expr {$y + 0.2}]
    }
}
proc top {d} {dict with d {return [expr {$cy + ([info exists ryt] ? $ryt : $ry)}]}}
proc bot {d} {dict with d {return [expr {$cy - ([info exists ryb] ? $ryb : $ry)}]}}

# An inverter stage centred at x = cx: nfet n below, pfet p above; a narrow gate strap on the left
# (x up to xl), the drains on an m2 bus between the two devices, both lean to keep the stage's input
# and output light. Each device's fingers are contacted only at the end that faces the other device
# (a driver finger of at most 6.5 um of poly at L = 0.5 um adds a few ps), so the strap spans only the
# gap between the two devices, and no gate bus lies beside the rails' source straps. Fingers of 2 um
# and more carry their m2 straps on the half that faces the strap's end only (m1 the whole length), so
# that no drain strap runs beside a source strap. Returns {xl ybus ybot ytop dn dp ys1 ys2}: ys1-ys2 is
# the strap; the rails (of width rw) are the caller's.
proc inverter {n p cx ybot rw} {
    set wn [expr {double([P $n W]) / [P $n nf]}]
    set wp [expr {double([P $p W]) / [P $p nf]}]
    set dn [dev $n $cx [expr {$ybot + $rw + 0.2 + $wn / 2 + 0.965 - 0.31}] viagb 100 cut bot]
    set yb [expr {[top $dn] + 1.3}]
    set dp [dev $p $cx [expr {$yb + 1.3 + $wp / 2 + 1.01}] viagt 100 cut top]
    set xl [expr {$cx - max([dict get $dn rx], [dict get $dp rx]) - 0.35}]
    gates $dn $xl 0 top
    gates $dp $xl 0 bot
    set ys1 [expr {[dict get $dn cy] + [dict get $dn h] + [dict get $dn gpi]}]
    set ys2 [expr {[dict get $dp cy] - [dict get $dp h] - [dict get $dp gpi]}]
    rect m1 [expr {$xl - 0.3}] $ys1 $xl $ys2
    sd $dn [expr {[bot $dn] - 0.1}] $yb [expr {$wn >= 2 ? 2 : 0}]
    sd $dp [expr {[top $dp] + 0.1}] $yb [expr {$wp >= 2 ? 2 : 0}]
    ringvia $dn bot
    ringvia $dp top
    set xd [expr {min([lindex [dict get $dn xs] 1], [lindex [dict get $dp xs] 1])}]
    rect m2 [expr {$xd - 0.15}] [expr {$yb - 0.25}] [expr {$cx + max([dict get $dn rx], [dict get $dp rx])}] [expr {$yb + 0.25}]
    return [list $xl $yb [bot $dn] [top $dp] $dn $dp $ys1 $ys2]
}

# a new empty cell (created first, so that no cell of that name on Magic's search path is read)
proc newcell {name} {
    cellname create $name
    load $name
    box values 0 0 0 0
}
# write the GDS first: Magic's full DRC rules load a CIF style that leaves the resistor implant
# (RPM) out of any GDS written after them
proc finish {name} {
    global root
    gds write $root/build/gds/$name.gds
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set n 0
    foreach {why boxes} [drc listall why] {puts "DRC $name: $why ([llength $boxes]) [lrange $boxes 0 3]"; incr n [llength $boxes]}
    puts "CELL $name: Magic DRC errors $n"
}

# ---- sw: the switch. One row of fingers; sources (outer stripes too) down to the VSS bus, drains
# up over the gate bus to the drain bus (m2 and m3); gate pads at both ends of every finger on one
# gate bus closed by a strap on the left, where drv_out drives it (port G).
proc draw_sw {} {
    readnet sw
    newcell sw
    set d [dev M1 0 0 viagb 100]
    set xl [expr {-[dict get $d rx] - 0.35}]
    # gate buses as high as the pads and a 0.5 um strap (G's wiring 13.2 fF against 14.5 fF with
    # buses out to the ring and a 1 um strap; they add about 2 ohm to some 13 ohm of the fingers' poly)
    gates $d $xl
    rect m1 [expr {$xl - 0.5}] [expr {[bot $d] + 0.35}] $xl [expr {[top $d] - 0.35}]
    rect via1 [expr {$xl - 0.4}] -2 [expr {$xl - 0.1}] 2
    pin G m2 [expr {$xl - 0.5}] -2.1 $xl 2.1
    set x0 [expr {[lindex [dict get $d xs] 0] - 0.3}]
    set x1 [expr {[lindex [dict get $d xs] end] + 0.3}]
    # drain bus for the drain's 25 mA peak: 4 um of m2 under 4 um of m3 (via2 between), about
    # 3 mA/um in each at the peak; each drain stripe (m1, and m2 on its upper half) carries a fifth
    set yd [expr {[top $d] + 0.5}]
    sd $d [expr {[bot $d] - 0.1}] [expr {$yd + 1}] 1
    rect m2 $x0 $yd $x1 [expr {$yd + 4}]
    rect via2 [expr {$x0 + 0.1}] [expr {$yd + 0.1}] [expr {$x1 - 0.1}] [expr {$yd + 3.9}]
    pin D m3 $x0 $yd $x1 [expr {$yd + 4}]
    ringvia $d bot
    pin VSS m2 [expr {-[dict get $d rx]}] [expr {[bot $d] - 2.13}] [dict get $d rx] [expr {[bot $d] + 0.13}]
    finish sw
}

# MIM units of a netlist capacitor, in rows of ncol from the top row down, lower-left corner at
# (x0, y0) and gap between rows: one generated cell, copied. The generator's unit: bottom plate m3
# of (W + 1.86) x (L + 0.4), capm centred 0.73 left of it, top plate m4 inset 0.195 from capm, the
# bottom plate's own m4 strip at its right. Returns the units' capm centres.
proc mims {name count ncol x0 y0 {gap 1.0}} {
    set w [P $name W]
    set l [P $name L]
    set px [expr {$w + 1.86}]
    set py [expr {$l + 0.4 + $gap}]
    set nrow [expr {($count + $ncol - 1) / $ncol}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ${name}_0 w $w l $l
    set cs {}
    for {set i 0} {$i < $count} {incr i} {
        set bx [expr {$x0 + ($i % $ncol) * $px + $px / 2}]
        set by [expr {$y0 + ($nrow - 1 - $i / $ncol) * $py + ($l + 0.4) / 2}]
        if {$i == 0} {centre ${name}_0 $bx $by} else {
            select cell ${name}_0
            lassign [box values] a b c d
            copy to [g [expr {$bx - $px / 2}]]um [g [expr {$by - ($l + 0.4) / 2}]]um
            select clear
        }
        lappend cs [list [expr {$bx - 0.73}] $by]
    }
    return $cs
}

# ---- drv_out: the last inverter beside its VDDG decoupling. The MIM units (top plate VDDG, bottom
# plate VSS) fill a grid but its bottom-right slot, where the inverter sits; their bottom plates
# share one m3 sheet, their top plates join on m4 bars above the grid and come down the last column
# to the inverter's VDDG rail. G (to the switch's strap) leaves on the right, IN at the bottom.
proc draw_drv_out {} {
    readnet drv_out
    newcell drv_out
    set c [find cap_mim_m3_1 0 VDDG]
    set w [P $c W]
    set l [P $c L]
    set m [P $c m]
    set ncol [expr {int(ceil(sqrt($m + 1)))}]
    set nrow [expr {($m + $ncol) / $ncol}]
    set cs [mims $c $m $ncol 0 0]
    set px [expr {$w + 1.86}]
    set uh [expr {$l + 0.4}]
    set gw [expr {$ncol * $px}]
    set gh [expr {$nrow * ($l + 1.4) - 1.0}]
    rect m3 0 $uh $gw $gh
    rect m3 0 0 [expr {($ncol - 1) * $px}] $uh
    set bw [expr {min($w / 2.0, 6.0)}]
    foreach xy $cs {
        lassign $xy x y
        rect m4 [expr {$x - $bw / 2}] $y [expr {$x + $bw / 2}] [expr {$gh + 2.5}]
    }
    rect m4 [expr {[lindex $cs 0 0] - $bw / 2}] [expr {$gh + 0.5}] [expr {[lindex $cs $ncol-1 0] + $bw / 2}] [expr {$gh + 2.5}]
    # the inverter in the bottom-right slot
    set n [find nfet_g5v0d10v5 0 G]
    set p [find pfet_g5v0d10v5 0 G]
    set rw 1.5
    set rx [expr {max([P $n nf] / 2.0 * ([P $n L] + 0.29), [P $p nf] / 2.0 * ([P $p L] + 0.29)) + 0.67}]
    set cx [expr {$gw - $rx - 2.0}]
    lassign [inverter $n $p $cx 1.0 $rw] xl yb ybot ytop dn dp ys1
    if {$ytop + $rw > $uh - 1.5} {error "drv_out: the inverter is taller than a MIM slot"}
    rect m1 [expr {$xl - 0.3}] 0 $xl [expr {max($ybot + 0.5, $ys1)}]
    pin IN m1 [expr {$xl - 0.3}] 0 $xl 0.8
    pin G m2 [expr {$cx + $rx}] [expr {$yb - 0.25}] $gw [expr {$yb + 0.25}]
    set xs [expr {($ncol - 1) * $px}]
    pin VSS m2 [expr {$xs + 0.1}] [expr {$ybot - 0.13 - $rw}] $gw [expr {$ybot + 0.13}]
    set xv [expr {[lindex $cs $ncol-1 0] - $bw / 2}]
    pin VDDG m2 $xv [expr {$ytop - 0.13}] $gw [expr {$ytop + 0.13 + $rw}]
    # VSS: a tab of the bottom-plate sheet onto the VSS rail
    rect m3 [expr {$xs - 1}] [expr {$ybot - 0.13 - $rw}] [expr {$xs + 2.5}] [expr {$ybot + 0.13}]
    rect via2 [expr {$xs + 0.3}] [expr {$ybot - 0.03 - $rw}] [expr {$xs + 2.4}] [expr {$ybot + 0.03}]
    # VDDG: the last column's bar down to the rail (via3, m3, via2)
    rect m4 $xv [expr {$ytop - 0.13}] [expr {$xv + $bw}] [lindex $cs $ncol-1 1]
    rect m3 $xv [expr {$ytop - 0.13}] [expr {$xv + $bw}] [expr {$ytop + 0.13 + $rw}]
    rect via3 [expr {$xv + 0.1}] [expr {$ytop - 0.03}] [expr {$xv + $bw / 2 - 0.2}] [expr {$ytop + 0.03 + $rw}]
    rect via2 [expr {$xv + $bw / 2 + 0.2}] [expr {$ytop - 0.03}] [expr {$xv + $bw - 0.1}] [expr {$ytop + 0.03 + $rw}]
    finish drv_out
}

# ---- drv_pre: the chain of tapered inverters, IN -> o1 -> o2 ... -> OUT, read from the netlist
# (each stage is the nfet and pfet whose gates share the stage's input). Stages side by side on
# common rails, VSS below and VDDG above; each stage's output bus runs right to the next one's strap.
proc draw_drv_pre {} {
    readnet drv_pre
    newcell drv_pre
    set in IN
    set x 0
    set rw 1.0
    set prev {}
    set ytop 0
    while {$in ne "OUT"} {
        set n [find nfet_g5v0d10v5 1 $in]
        set p [find pfet_g5v0d10v5 1 $in]
        set rx [expr {max(([P $n nf] / 2.0) * ([P $n L] + 0.29), ([P $p nf] / 2.0) * ([P $p L] + 0.29)) + 0.67}]
        set cx [expr {$x + 0.85 + $rx}]
        lassign [inverter $n $p $cx 0 $rw] xl yb ybot ytop_s dn dp ys1
        if {$prev eq ""} {
            pin IN m1 [expr {$xl - 0.3}] [expr {$yb - 0.4}] $xl [expr {$yb + 0.4}]
        } else {
            lassign $prev xp yp
            rect m2 $xp [expr {$yp - 0.25}] $xl [expr {$yp + 0.25}]
            rect via1 [expr {$xl - 0.28}] [expr {$yp - 0.13}] [expr {$xl - 0.02}] [expr {$yp + 0.13}]
            rect m1 [expr {$xl - 0.3}] [expr {min($yp - 0.33, $ys1)}] $xl [expr {max($yp + 0.33, $ys1)}]
        }
        set ytop [expr {max($ytop, $ytop_s)}]
        set out [lindex [nodes $n] 0]
        set prev [list [expr {$cx + $rx}] $yb]
        lappend stages [list $cx $rx $ybot $ytop_s]
        set x [expr {$cx + $rx + 2.2}]   ;# HV n-wells 2 um apart (nwell.8)
        set in $out
    }
    set xend [expr {$x - 1.0}]
    pin OUT m2 [lindex $prev 0] [expr {$yb - 0.25}] $xend [expr {$yb + 0.25}]
    set ytop [expr {$ytop + 0.13}]
    # rails: each stage's ring side, widened to the rail width
    foreach s $stages {
        lassign $s cx rx ybot ytop_s
        rect m2 [expr {$cx - $rx}] [expr {$ybot - 0.13 - $rw}] [expr {$cx + $rx}] [expr {$ybot + 0.13}]
        rect m2 [expr {$cx - $rx}] [expr {$ytop_s - 0.13}] [expr {$cx + $rx}] $ytop
    }
    set yv [expr {[lindex $stages 0 2] - 0.13}]
    pin VSS m2 0 [expr {$yv - $rw}] $xend $yv
    pin VDDG m2 0 $ytop $xend [expr {$ytop + $rw}]
    finish drv_pre
}

# ---- bank: the binary MIM bank. Every unit is the netlist's one MIM size, in one row: bit 0 at the
# centre, each bit's units in mirrored pairs about it, the bits nested by size and the fixed part
# outermost, a ring of dummy units (both plates on VSS) around the row. Each unit's bottom plate
# drops on m1 to its bit's m2 lane under the dummy row below (whose m3 shields the lanes from the
# units); every bit lane runs between two VSS lanes, so that no bit couples to another, and is
# lambda um long a unit (dummy length where its units need less), so that its capacitance scales
# with the bit. Top plates rise on m4 to the drain bar above the row (port D, right). Below the
# array, one column a bit, left to right: pass pfet, TRIM strap, g5v0d10v5 switch (drain bus =
# BPk), bias resistor in series segments; VL's follower and its MOS capacitor on the left.
proc via12 {x y} {rect m1 [expr {$x - 0.16}] [expr {$y - 0.33}] [expr {$x + 0.16}] [expr {$y + 0.33}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.27}] [expr {$x + 0.13}] [expr {$y + 0.27}]}
proc via23 {x y} {rect m2 [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$x + 0.25}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]}
# a via1 onto a 0.2 um lane: m2 widened to 0.4 x 0.36 about it
proc lanevia {x y} {rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.18}] [expr {$x + 0.2}] [expr {$y + 0.18}]}
proc draw_bank {} {
    global order
    readnet bank
    newcell bank
    # units per bottom-plate net, from the MIMs' m; all must be the one unit size
    set nets {}
    foreach d $order {
        if {[model $d] ne "cap_mim_m3_1"} continue
        lassign [nodes $d] top bp
        if {![info exists W]} {set W [P $d W]; set L [P $d L]; set unit $d}
        if {$top ne "D" || [P $d W] != $W || [P $d L] != $L} {error "bank: $d is no unit on D"}
        set cnt($bp) [P $d m]
        lappend nets $bp
    }
    # the lanes under the dummy row, top to bottom: VSS, then each bit from the largest, each bit
    # lane between two VSS lanes, so that no bit's lane runs beside another bit's
    set bits [lsort -decreasing [lsearch -all -inline -not $nets VSS]]
    set lanes VSS
    foreach b $bits {lappend lanes $b VSS}
    if {![info exists cnt(VSS)]} {set cnt(VSS) 0}
    set n 0
    foreach b $nets {incr n $cnt($b)}
    # slots centre outwards: odd counts take the centre, then each net's pairs in turn, from the
    # smallest bit outwards and the fixed part outermost: every bit is mirrored about the centre and
    # its units lie together, so that its lane is only as long as its units need
    set c [expr {($n - 1) / 2.0}]
    set sl {}
    for {set i 0} {$i < $n} {incr i} {lappend sl [list $i [expr {abs($i - $c) + ($i > $c ? 0.001 : 0)}]]}
    set sl [lsort -real -index 1 $sl]
    set k 0
    foreach b [concat [lreverse $bits] VSS] {if {$cnt($b) % 2} {set net([lindex $sl $k 0]) $b; incr k}}
    foreach b [concat [lreverse $bits] VSS] {
        for {set p 0} {$p < $cnt($b) / 2} {incr p} {
            set net([lindex $sl $k 0]) $b
            set net([lindex $sl [expr {$k + 1}] 0]) $b
            incr k 2
        }
    }
    # ---- the columns below the array: y of the bottom rail, resistor pads, VL track
    # the bit switches, widest at the ends and the smallest in the middle, under the row's centre
    set sws {}
    foreach d $order {if {[model $d] eq "nfet_g5v0d10v5"} {lappend sws [list $d [P $d W]]}}
    set lft {}
    set rgt {}
    set i 0
    foreach e [lsort -real -decreasing -index 1 $sws] {
        if {$i % 2} {lappend lft [lindex $e 0]} else {set rgt [concat [lindex $e 0] $rgt]}
        incr i
    }
    set rows [concat $lft $rgt]
    set x 0.5
    # VL: the follower (drain and gate at VDDL) and the MOS capacitor (gate VL) on the left
    set mcl [find nfet_01v8 0 VSS]
    set mlv [find nfet_01v8 2 VL]
    set r0 [find res_xhigh_po_* 1 [lindex [nodes [lindex $rows 0]] 0]]
    set lseg [expr {double([P $r0 L]) / (2 * max(1, round([P $r0 L] / 60.0)))}]
    set ypad [expr {3.0 + 2 * ($lseg / 2 + 2.645) - 0.595 - 0.4}]
    set wcl [expr {double([P $mcl W])}]
    set dc [dev $mcl [expr {$x + ([P $mcl L] + 0.29) / 2 + 0.57}] [expr {3.0 + $wcl / 2 + 0.785}] viagb 100]
    set xs1 [expr {[dict get $dc cx] + [dict get $dc rx] + 0.35}]
    gates $dc [expr {$xs1 + 0.25}]
    sd $dc 1.5 1.5
    ringvia $dc bot
    rect m2 [expr {[dict get $dc cx] - 1}] 1.0 [expr {[dict get $dc cx] + 1}] [bot $dc]
    # the VL track sits under the pass pfets, which sit beside the switches
    set m0 [lindex $rows end]
    set hm [expr {double([P $m0 W]) / [P $m0 nf] / 2}]
    set cym [expr {$ypad - 1.0 - $hm - 0.965}]
    set yvl [expr {$cym - $hm - 2.5}]
    rect m1 $xs1 [expr {[bot $dc] + 0.35}] [expr {$xs1 + 0.5}] $yvl
    via12 [expr {$xs1 + 0.25}] $yvl
    via23 [expr {$xs1 + 0.25}] $yvl
    set dl [dev $mlv [expr {$xs1 + 2.5 + [dict get $dc p]}] [expr {$yvl - 3.0}] viagb 100]
    set xs2 [expr {[dict get $dl cx] + [dict get $dl rx] + 0.35}]
    gates $dl [expr {$xs2 + 0.25}]
    sd $dl $yvl [expr {$yvl + 1.5}]
    via23 [lindex [dict get $dl xs] 0] $yvl
    rect m1 $xs2 [expr {[bot $dl] + 0.35}] [expr {$xs2 + 0.5}] [expr {$yvl + 1.8}]
    via12 [expr {$xs2 + 0.25}] [expr {$yvl + 1.5}]
    pin VDDL m2 [expr {[lindex [dict get $dl xs] 1] - 0.3}] [expr {$yvl + 1.2}] [expr {$xs2 + 0.5}] [expr {$yvl + 1.8}]
    ringvia $dl bot
    rect m2 [expr {[dict get $dl cx] - 0.5}] 1.0 [expr {[dict get $dl cx] + 0.5}] [bot $dl]
    set x [expr {$xs2 + 2.5}]
    # one column a bit
    foreach m $rows {
        set bp [lindex [nodes $m] 0]
        set trim [lindex [nodes $m] 1]
        set mp [find pfet_01v8 1 $trim]
        set r [find res_xhigh_po_* 1 $bp]
        set tb [lindex [nodes $mp] 0]
        # pass pfet (body and source VL), then the TRIM strap, the switch, the resistor
        set wp [expr {double([P $mp W]) / [P $mp nf]}]
        set rxp [expr {([P $mp nf] / 2.0) * (([P $mp nf] > 1 ? max([P $mp L], 0.19) : [P $mp L]) + 0.29) + 0.57}]
        set dp [dev $mp [expr {$x + $rxp + 0.3}] $cym viagb 100]
        set xl [expr {$x + 2 * $rxp + 0.3 + 2.5}]
        set rxm [expr {([P $m nf] / 2.0) * ([P $m L] + 0.29) + 0.67}]
        set dm [dev $m [expr {$xl + 0.35 + $rxm + 0.5}] $cym viagb 100]
        gates $dm [expr {$xl + 0.25}]
        gates $dp [expr {$xl + 0.25}]
        rect m1 $xl 0 [expr {$xl + 0.5}] [expr {max([top $dm], [top $dp]) - 0.35}]
        pin $trim m1 $xl 0 [expr {$xl + 0.5}] 0.8
        # switch: sources to its VSS rail and on down to the bottom rail, drains up to the BP bus
        sd $dm [expr {[bot $dm] - 0.1}] $ypad [expr {$hm >= 1.0}]
        ringvia $dm bot
        set cx [dict get $dm cx]
        set rx [dict get $dm rx]
        rect m2 [expr {$cx - $rx}] [expr {[bot $dm] - 1.13}] [expr {$cx + $rx}] [expr {[bot $dm] + 0.13}]
        rect m2 [expr {$cx - 0.5}] 1.0 [expr {$cx + 0.5}] [bot $dm]
        # resistor: segments in series, both ends at the top (A = BPk, B = TBk)
        set mod [model $r]
        set w [string map {p .} [string range $mod end-3 end]]
        set ns [expr {2 * max(1, round([P $r L] / 60.0))}]
        set pr [expr {$w + 0.48}]
        set rxr [expr {$ns * $w / 2 + ($ns - 1) * 0.24 + 0.565}]
        set cr [expr {$cx + $rx + 1.5 + $rxr}]
        set cyr [expr {3.0 + $lseg / 2 + 2.645}]
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$mod $r l $lseg nx $ns viagb 100
        centre $r $cr $cyr
        for {set j 0} {$j < $ns} {incr j} {lappend rxs [expr {$cr + ($j - ($ns - 1) / 2.0) * $pr}]}
        for {set j 0} {$j < $ns - 1} {incr j} {
            set y [expr {$j % 2 ? $cyr + $lseg / 2 + 0.2 : $cyr - $lseg / 2 - 0.2}]
            rect m1 [lindex $rxs $j] $y [lindex $rxs [expr {$j + 1}]] [expr {$j % 2 ? $y + 0.6 : $y - 0.6}]
        }
        set xa [lindex $rxs 0]
        set xb [lindex $rxs end]
        unset rxs
        ringvia [dict create cx $cr cy $cyr rx $rxr ry [expr {$lseg / 2 + 2.645}]] bot
        rect m2 [expr {$cr - 0.5}] 1.0 [expr {$cr + 0.5}] 3.13
        via12 $xa $ypad
        via12 $xb $ypad
        set xd1 [lindex [dict get $dm xs] 1]
        rect m2 [expr {$xd1 - 0.15}] [expr {$ypad - 0.4}] [expr {$xa + 0.2}] [expr {$ypad + 0.4}]
        set xdrop($bp) [expr {($xd1 + $xa) / 2}]
        set xbus($bp) [list [expr {$xd1 + 0.3}] [expr {$xa - 0.6}]]
        # TB: resistor end B up to m3, left over the switch to the pass pfet's drain
        rect m2 [expr {$xb - 0.2}] [expr {$ypad - 0.33}] [expr {$xb + 0.2}] [expr {$ypad + 1.3}]
        rect via2 [expr {$xb - 0.15}] [expr {$ypad + 0.75}] [expr {$xb + 0.15}] [expr {$ypad + 1.15}]
        set xpd [lindex [dict get $dp xs] 1]
        set ypb [expr {[top $dp] + 0.5}]
        sd $dp [expr {[bot $dp] - 0.1}] $ypb
        rect m2 [expr {$xpd - 0.3}] [expr {$ypb - 0.3}] [expr {[lindex [dict get $dp xs] end] + 0.3}] [expr {$ypb + 0.3}]
        via23 $xpd $ypb
        rect m3 [expr {$xpd - 0.25}] [expr {$ypb - 0.25}] [expr {$xpd + 0.25}] [expr {$ypad + 1.2}]
        rect m3 [expr {$xpd - 0.25}] [expr {$ypad + 0.7}] [expr {$xb + 0.25}] [expr {$ypad + 1.2}]
        # VL: the pfet's ring and sources, down to the VL track
        ringvia $dp bot
        set cxp [dict get $dp cx]
        rect m2 [expr {$cxp - [dict get $dp rx]}] [expr {[bot $dp] - 0.73}] [expr {$cxp + [dict get $dp rx]}] [expr {[bot $dp] + 0.13}]
        rect m2 [expr {$cxp - 0.25}] $yvl [expr {$cxp + 0.25}] [bot $dp]
        via23 $cxp $yvl
        set x [expr {$cr + $rxr + 2.0}]
    }
    rect m3 $xs1 [expr {$yvl - 0.3}] [expr {$cxp + 0.5}] [expr {$yvl + 0.3}]
    # ---- the array: rows 0 (dummies), 1 (end dummies and the n units), 2 (dummies)
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ${unit}_0 w $W l $L
    set px [expr {$W + 3.06}]   ;# capm 1.34 from another net's m3 (capm.11)
    set py [expr {$L + 1.9}]
    set uw [expr {$W + 1.86}]
    set uh [expr {$L + 0.4}]
    set y0 [expr {$ypad + 2.5}]
    set ya [expr {$y0 + $py + $uh / 2}]
    # lanes: 0.2 um of m2 at a 0.5 um pitch, centred under the dummy row 0 (its m3 is VSS and
    # shields them from the units above)
    set nl [llength $lanes]
    for {set i 0} {$i < $nl} {incr i} {lappend ylane [expr {$y0 + $uh / 2 + (($nl - 1) / 2.0 - $i) * 0.5}]}
    # each unit of row 1 drops from its bottom plate (via2, via1 at the plate's right edge) on m1 to
    # its own lane; the smallest bit's unit right over its own drop
    set dxu [expr {$W / 2.0 - 0.18}]
    for {set j 0} {$j < $n} {incr j} {if {$net($j) eq [lindex $bits end]} {set j0 $j}}
    set x0 [expr {$xdrop([lindex $bits end]) - $dxu - ($j0 + 1.5) * $px}]
    set xr [expr {$x0 + ($n + 2) * $px}]
    set xv [expr {max($x, $xr) + 1.2}]
    for {set j 0} {$j < $n} {incr j} {lappend ux($net($j)) [expr {$x0 + ($j + 1.5) * $px + $dxu}]}
    # a drop slides along its bit's bus to keep 0.7 um from every other net's unit drop
    foreach b $bits {
        lassign $xbus($b) lo hi
        set best ""
        for {set xd $lo} {$xd <= $hi} {set xd [expr {$xd + 0.05}]} {
            set m 1e9
            foreach o [lsearch -all -inline -not $nets $b] {foreach u $ux($o) {set m [expr {min($m, abs($u - $xd))}]}}
            set cost [expr {($m >= 0.7 ? 0 : 1000 - $m) + abs($xd - $xdrop($b)) / 100.0}]
            if {$best eq "" || $cost < $best} {set best $cost; set xbest $xd}
        }
        if {$best >= 1000} {error "bank: no room for the drop of $b"}
        set xdrop($b) [g $xbest]
        via12 $xdrop($b) $ypad
    }
    set first 1
    for {set r 0} {$r < 3} {incr r} {
        for {set j 0} {$j < $n + 2} {incr j} {
            set bx [expr {$x0 + ($j + 0.5) * $px}]
            set by [expr {$y0 + $r * $py + $uh / 2}]
            if {$first} {centre ${unit}_0 $bx $by; set first 0} else {
                select cell ${unit}_0
                copy to [g [expr {$bx - $uw / 2}]]um [g [expr {$by - $uh / 2}]]um
                select clear
            }
            set cr [expr {$bx - 0.73 + $W / 2.0}]
            if {$r != 1 || $j == 0 || $j == $n + 1} {
                rect m4 [expr {$cr - 0.5}] [expr {$by - 0.5}] [expr {$cr + 1.4}] [expr {$by + 0.5}]
                continue
            }
            set b $net([expr {$j - 1}])
            rect m4 [expr {$bx - 1.23}] [expr {$by + $L / 2.0 - 0.3}] [expr {$bx - 0.23}] [expr {$ya + $L / 2.0 + 1.0}]
            set xu [expr {$bx + $dxu}]
            set yu [expr {$by - $uh / 2 + 0.45}]
            set yl [lindex $ylane [lsearch $lanes $b]]
            rect m2 [expr {$xu - 0.2}] [expr {$yu - 0.25}] [expr {$xu + 0.2}] [expr {$yu + 0.25}]
            rect via2 [expr {$xu - 0.15}] [expr {$yu - 0.15}] [expr {$xu + 0.15}] [expr {$yu + 0.15}]
            rect via1 [expr {$xu - 0.13}] [expr {$yu - 0.13}] [expr {$xu + 0.13}] [expr {$yu + 0.13}]
            rect m1 [expr {$xu - 0.16}] [expr {$yl - 0.16}] [expr {$xu + 0.16}] [expr {$yu + 0.2}]
            lanevia $xu $yl
        }
    }
    rect m3 $x0 $y0 $xr [expr {$y0 + $uh}]
    rect m3 $x0 [expr {$y0 + 2 * $py}] $xr [expr {$y0 + 2 * $py + $uh}]
    foreach j [list 0 [expr {$n + 1}]] {
        rect m3 [expr {$x0 + ($j + 0.5) * $px - $uw / 2}] $y0 [expr {$x0 + ($j + 0.5) * $px + $uw / 2}] [expr {$y0 + 2 * $py + $uh}]
    }
    # VSS lanes: joined by an m2 bar in each end column (clear of its cap), up to row 0 on via2,
    # the lowest one on to the bottom rail on the right
    set xbl [expr {$x0 + 0.5 * $px + $dxu}]
    set xbr [expr {$xr - 0.5 * $px + $dxu}]
    foreach xb [list $xbl $xbr] {
        rect m2 [expr {$xb - 0.3}] [expr {[lindex $ylane end] - 0.1}] [expr {$xb + 0.3}] [expr {[lindex $ylane 0] + 0.1}]
        for {set i 1} {$i < $nl} {incr i 2} {
            rect via2 [expr {$xb - 0.15}] [expr {[lindex $ylane $i] - 0.15}] [expr {$xb + 0.15}] [expr {[lindex $ylane $i] + 0.15}]
        }
    }
    # bit lanes: each as long as lambda um per unit, lambda from the bit that needs the most, so
    # that every lane's capacitance scales with its bit; the extra length is dummy wiring
    set lam 0
    foreach b $bits {
        set ends [lsort -real [concat $ux($b) $xdrop($b)]]
        set ext($b) [list [lindex $ends 0] [lindex $ends end]]
        set lam [expr {max($lam, ([lindex $ends end] - [lindex $ends 0] + 0.4) / $cnt($b))}]
    }
    set xlo [expr {$xbl + 0.3 + 0.3}]
    set xhi [expr {$xbr - 0.3 - 0.3}]
    foreach b $bits {
        lassign $ext($b) a1 a2
        set a1 [expr {$a1 - 0.2}]
        set a2 [expr {$a2 + 0.2}]
        set want [expr {$lam * $cnt($b)}]
        set more [expr {$want - ($a2 - $a1)}]
        set a1 [expr {max($xlo, $a1 - $more / 2)}]
        set a2 [expr {min($xhi, $a1 + $want)}]
        set a1 [expr {max($xlo, $a2 - $want)}]
        if {$a2 - $a1 < $want - 0.01} {error "bank: no room for the lane of $b"}
        set yl [lindex $ylane [lsearch $lanes $b]]
        rect m2 $a1 [expr {$yl - 0.1}] $a2 [expr {$yl + 0.1}]
        puts "BANK lane $b: [format %.2f [expr {$a2 - $a1}]] um ([format %.2f $lam] um a unit), drop at $xdrop($b)"
        lanevia $xdrop($b) $yl
        rect m1 [expr {$xdrop($b) - 0.16}] $ypad [expr {$xdrop($b) + 0.16}] $yl
    }
    for {set i 0} {$i < $nl} {incr i 2} {
        set yl [lindex $ylane $i]
        rect m2 [expr {$xbl - 0.3}] [expr {$yl - 0.1}] [expr {$i == $nl - 1 ? $xv + 0.2 : $xbr + 0.3}] [expr {$yl + 0.1}]
    }
    lanevia $xv [lindex $ylane end]
    rect m1 [expr {$xv - 0.2}] 1.0 [expr {$xv + 0.2}] [lindex $ylane end]
    via12 $xv 1.75
    set yd [expr {$ya + $L / 2.0 + 0.54}]
    rect m4 [expr {$x0 + 0.5}] $yd $xr [expr {$yd + 0.8}]
    pin D m4 $xr $yd [expr {$xr + 2}] [expr {$yd + 0.8}]
    pin VSS m2 [expr {min(0, $x0)}] 1.0 [expr {$xv + 0.5}] 2.5
    finish bank
}

# ==================================================================================================
# The chain ahead of the driver: buf18, ls25 and the PD receiver pdrx
# ==================================================================================================
# Each cell is one column a device, nfets in a row below and pfets in a row above, with a routing
# channel between them: one m3 track a net (nets share a track where they do not overlap), m2
# straps from the S/D stripes and the gate vias down or up to their tracks. Sources and bodies on
# a row's rail strap outward onto it (VSS below on m2, the pfets' body net above). Input ports leave
# the channel on the left, outputs on the right. Every nfet's guard ring ties the substrate to VSS.

set K(pfet_01v8_hvt) $K(pfet_01v8)
array set S {nfet_01v8 0.31 pfet_01v8_hvt 0.35 pfet_01v8 0.35}
set chain(pitch) 0.8

# the instance's bounding box (its n-well for a pfet)
proc chainbox {inst} {
    select cell $inst
    set b [box values]
    select clear
    return [lmap v $b {magic::i2u $v}]
}

# a stripe's or a gate's landing on its track: via2 on the m2 strap, the track's m3 over it
proc landing {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Place and wire the columns. cols: device names, left to right, with "gap" for extra room; ins
# and outs: port nets that leave on the left and right; match: groups of nets drawn at one length.
# Returns a dict of the drawing's extent and track positions.
proc chain {cols ins outs {match {}} {stack {}}} {
    global chain
    set nrail VSS
    set prail ""
    foreach c [concat {*}$cols] {
        if {$c eq "gap"} continue
        if {[string match pfet* [model $c]]} {
            set b [lindex [nodes $c] 3]
            if {$prail eq ""} {set prail $b} elseif {$b ne $prail} {error "chain: pfet $c body $b"}
        } elseif {[lindex [nodes $c] 3] ne "VSS"} {error "chain: nfet $c body not VSS"}
    }

    # ---- placement: a column holds one device, or an nfet under a pfet of the same stripes
    set x 0
    set prev {0 0}
    foreach group $cols {
        if {$group eq "gap"} {set x [expr {$x + 1.0}]; continue}
        set rxd 0
        set hv 0
        set hvp 0
        foreach c $group {
            set mod [model $c]
            set L [P $c L]
            set nf [P $c nf]
            lassign $::K($mod) gpi gbo ry rx effl
            set rxd [expr {max($rxd, $nf / 2.0 * (($nf > 1 ? max($L, $effl) : $L) + 0.29) + $rx)}]
            if {[string match *g5v0d10v5 $mod]} {
                set hv 1
                if {[string match pfet* $mod]} {set hvp 1}
            }
        }
        # HV devices 1 um further from their neighbours, HV n-wells 2 um apart
        if {$x > 0 && ($hv || [lindex $prev 0])} {set x [expr {$x + 1.0}]}
        if {$hvp && [lindex $prev 1]} {set x [expr {$x + 1.2}]}
        set cx [expr {$x + 0.85 + $rxd}]
        foreach c $group {
            set mod [model $c]
            lassign $::K($mod) gpi gbo ry rx effl
            set wf [expr {double([P $c W]) / [P $c nf]}]
            set row [expr {[string match pfet* $mod] ? "p" : "n"}]
            set hfull [expr {$wf / 2.0 + $ry}]
            set col($c) [list $row $cx [expr {$hfull - $::S($mod)}] $hfull]
            lappend devs $c
        }
        set x [expr {$cx + $rxd + 0.45}]
        set prev [list $hv $hvp]
    }
    set xr $x

    # ---- channel connections: net -> x list; per device the terminals that go to a track
    set nets {}
    foreach c $devs {
        lassign $col($c) row cx
        lassign [nodes $c] d g s
        set rail [expr {$row eq "n" ? $nrail : $prail}]
        lassign $::K([model $c]) gpi gbo ry rx
        set nf [P $c nf]
        set L [P $c L]
        set p [expr {($nf > 1 ? max($L, [lindex $::K([model $c]) 4]) : $L) + 0.29}]
        set xs {}
        for {set k 0} {$k <= $nf} {incr k} {lappend xs [expr {$cx + ($k - $nf / 2.0) * $p}]}
        set term($c) {}
        set k 0
        foreach xsd $xs {
            set net [expr {$k % 2 ? $d : $s}]
            if {$net ne $rail} {lappend term($c) [list sd $xsd $net]; lappend at($net) $xsd}
            incr k
        }
        set xg [expr {$cx - $nf / 2.0 * $p - $rx - 0.55}]
        lappend term($c) [list g $xg $g]
        lappend at($g) $xg
        set stripes($c) $xs
    }
    set xl -2.0
    set xe [expr {$xr + 1.5}]
    set xv -1.0
    foreach net [array names at] {
        set a [expr {[tcl::mathfunc::min {*}$at($net)] - 0.3}]
        set b [expr {[tcl::mathfunc::max {*}$at($net)] + 0.3}]
        if {$net in $ins} {set a $xl}
        if {$net in $outs} {set b $xe}
        if {$net eq $nrail || $net eq $prail} {set a [expr {$xv - 0.3}]}
        set span($net) [list $a $b]
    }
    # matched nets: each as long as the longest of its group, lengthened on the left
    foreach group $match {
        set len 0
        foreach net $group {lassign $span($net) a b; set len [expr {max($len, $b - $a)}]}
        foreach net $group {lassign $span($net) a b; set span($net) [list [expr {$b - $len}] $b]}
    }

    # ---- tracks: VSS lowest, the pfets' rail highest, the rest packed left to right (or in the
    # order given by stack, bottom up, where stacked devices share a column)
    set order [lsort -command {apply {{m n} {upvar span span
        expr {[lindex $span($m) 0] < [lindex $span($n) 0] ? -1 : 1}}}} [array names span]]
    set tracks {}
    foreach net $order {
        if {$net eq $nrail || $net eq $prail || $net in $stack} continue
        lassign $span($net) a b
        set placed 0
        for {set t 0} {$t < [llength $tracks]} {incr t} {
            if {[lindex $tracks $t] + 1.0 <= $a} {
                lset tracks $t $b
                set track($net) $t
                set placed 1
                break
            }
        }
        if {!$placed} {set track($net) [llength $tracks]; lappend tracks $b}
    }
    foreach net $stack {set track($net) [llength $tracks]; lappend tracks 0}
    set nt [llength $tracks]
    set lo [expr {[info exists span($nrail)] ? 1 : 0}]
    foreach net [array names track] {incr track($net) $lo}
    if {$lo} {set track($nrail) 0}
    set ntot [expr {$nt + $lo}]
    if {[info exists span($prail)]} {set track($prail) $ntot; incr ntot}

    # ---- heights: channel above the tallest N device, P ring tops above the channel
    set ntop 0
    set pmax 0
    foreach c $devs {
        lassign $col($c) row cx hcut hfull
        if {$row eq "n"} {set ntop [expr {max($ntop, $hcut + $hfull)}]} else {set pmax [expr {max($pmax, $hcut + $hfull)}]}
    }
    set ynt [expr {$ntop + 0.5}]
    set yc0 [expr {$ynt + 0.9}]
    foreach net [array names track] {set ytr($net) [expr {$yc0 + 0.3 + $track($net) * $chain(pitch)}]}
    set yc1 [expr {$yc0 + 0.6 + ($ntot - 1) * $chain(pitch)}]

    # stacked devices: a strap up from the nfet must end below one down from the pfet
    foreach c $devs {
        if {[lindex $col($c) 0] ne "n"} continue
        foreach o $devs {
            if {[lindex $col($o) 0] ne "p" || [lindex $col($o) 1] != [lindex $col($c) 1]} continue
            foreach tn $term($c) {
                foreach tp $term($o) {
                    if {abs([lindex $tn 1] - [lindex $tp 1]) < 0.45 && [lindex $tn 2] ne [lindex $tp 2] &&
                        $ytr([lindex $tn 2]) >= $ytr([lindex $tp 2])} {error "chain: $c and $o cross at [lindex $tn 1]"}
                    if {abs([lindex $tn 1] - [lindex $tp 1]) < 0.45 && [lindex $tn 2] eq [lindex $tp 2]} {
                        lappend bridges [list [lindex $tn 1] [lindex $tp 1] [lindex $tn 2]]
                    }
                }
            }
        }
    }
    set ypb [expr {$yc1 + 0.9}]
    set ypt [expr {$ypb + $pmax + 0.5}]

    # ---- devices and their straps
    foreach c $devs {
        lassign $col($c) row cx hcut hfull
        set rail [expr {$row eq "n" ? $nrail : $prail}]
        if {$row eq "n"} {
            set d [dev $c $cx [expr {$ynt - $hfull}] viagb 100 cut bot]
            gates $d [lindex $term($c) end 1] 0 top
            ringvia $d bot
            set yrail [expr {[bot $d] - 0.1}]
            rect m2 [expr {$cx - 0.5}] 0 [expr {$cx + 0.5}] [bot $d]
        } else {
            set d [dev $c $cx [expr {$ypb + $hfull}] viagt 100 cut top]
            gates $d [lindex $term($c) end 1] 0 bot
            ringvia $d top
            set yrail [expr {[top $d] + 0.1}]
            rect m2 [expr {$cx - 0.5}] [top $d] [expr {$cx + 0.5}] $ypt
        }
        set info($c) $d
        dict with d {
            # stripes of 2 um and more take their via1 and m2 on the half that faces the strap's end
            # only (m1 the whole length), so that no signal strap runs beside a rail strap
            set inward [expr {$row eq "n" ? 1 : -1}]
            set half [expr {2 * $h >= 2.0}]
            set k 0
            foreach xsd $xs {
                set net [expr {$k % 2 ? [lindex [nodes $c] 0] : [lindex [nodes $c] 2]}]
                set dir [expr {$net eq $rail ? -$inward : $inward}]
                set ya [expr {$half ? $cy + $dir * 0.2 : $cy - $dir * $h}]
                set yz [expr {$cy + $dir * $h}]
                rect m1 [expr {$xsd - 0.145}] [expr {$cy - $h}] [expr {$xsd + 0.145}] [expr {$cy + $h}]
                rect via1 [expr {$xsd - 0.13}] [expr {min($ya, $yz) + 0.06}] [expr {$xsd + 0.13}] [expr {max($ya, $yz) - 0.06}]
                if {$net eq $rail} {
                    rect m2 [expr {$xsd - 0.15}] $ya [expr {$xsd + 0.15}] $yrail
                } else {
                    set yt $ytr($net)
                    rect m2 [expr {$xsd - 0.15}] $ya [expr {$xsd + 0.15}] [expr {$yt + $inward * 0.2}]
                    landing $xsd $yt
                }
                incr k
            }
            # gate: via1 at the bus's end beside the ring, m2 to its track
            set xg [lindex $term($c) end 1]
            set yb [expr {$cy + $inward * ($h + $gpi + 0.115)}]
            rect m1 [expr {$xg - 0.16}] [expr {$yb - 0.25}] [expr {$xg + 0.16}] [expr {$yb + 0.25}]
            rect via1 [expr {$xg - 0.13}] [expr {$yb - 0.13}] [expr {$xg + 0.13}] [expr {$yb + 0.13}]
            set yt $ytr([lindex $term($c) end 2])
            rect m2 [expr {$xg - 0.15}] [expr {$yb - $inward * 0.2}] [expr {$xg + 0.15}] [expr {$yt + $inward * 0.2}]
            landing $xg $yt
        }
    }

    # stacked straps of one net that land close together: one m2 patch over both at the track
    foreach b [expr {[info exists bridges] ? $bridges : {}}] {
        lassign $b x1 x2 net
        rect m2 [expr {min($x1, $x2) - 0.15}] [expr {$ytr($net) - 0.2}] [expr {max($x1, $x2) + 0.15}] [expr {$ytr($net) + 0.2}]
    }

    # ---- LV n-wells that lie closer than their spacing are joined
    set pl {}
    foreach c $devs {if {[lindex $col($c) 0] eq "p" && ![string match *g5v0d10v5 [model $c]]} {lappend pl $c}}
    for {set i 1} {$i < [llength $pl]} {incr i} {
        lassign [chainbox [lindex $pl $i-1]] a1 b1 c1 d1
        lassign [chainbox [lindex $pl $i]] a2 b2 c2 d2
        if {$a2 - $c1 < 1.3} {rect nwell $c1 [expr {max($b1, $b2)}] $a2 [expr {min($d1, $d2)}]}
    }

    # ---- tracks, rails and the rail ties
    foreach net [array names track] {
        lassign $span($net) a b
        set y $ytr($net)
        rect m3 $a [expr {$y - 0.2}] $b [expr {$y + 0.2}]
    }
    rect m2 [expr {$xl - 0.5}] -1.3 $xe 0.1
    rect m2 [expr {$xl - 0.5}] [expr {$ypt - 0.1}] $xe [expr {$ypt + 1.3}]
    if {[info exists track($nrail)]} {
        rect m3 [expr {$xv - 0.2}] -0.9 [expr {$xv + 0.2}] [expr {$ytr($nrail) + 0.2}]
        landing $xv -0.6
    }
    if {[info exists track($prail)]} {
        rect m3 [expr {$xv - 0.2}] [expr {$ytr($prail) - 0.2}] [expr {$xv + 0.2}] [expr {$ypt + 0.9}]
        landing $xv [expr {$ypt + 0.6}]
    }

    # ---- ports: inputs at the left end of their tracks, outputs at the right, rails on the left
    foreach net $ins {
        set y $ytr($net)
        pin $net m3 $xl [expr {$y - 0.2}] [expr {$xl + 0.8}] [expr {$y + 0.2}]
    }
    foreach net $outs {
        set y $ytr($net)
        pin $net m3 [expr {$xe - 0.8}] [expr {$y - 0.2}] $xe [expr {$y + 0.2}]
    }
    pin $nrail m2 [expr {$xl - 0.5}] -1.3 [expr {$xl + 0.5}] 0.1
    pin $prail m2 [expr {$xl - 0.5}] [expr {$ypt - 0.1}] [expr {$xl + 0.5}] [expr {$ypt + 1.3}]
    foreach net [array names span] {lassign $span($net) a b; puts "CHAIN net $net: track [expr {[info exists track($net)] ? $track($net) : "-"}], [format %.1f [expr {$b - $a}]] um"}
    return [dict create xl $xl xe $xe ypt $ypt yc0 $yc0 yc1 $yc1 ytr [array get ytr] span [array get span]]
}

# ---- buf18: each nfet under the pfet that shares its gate, in signal order: PD gating, the NAND, the
# on-time limit, the NOR, then the AB inverter and A's transmission gate at the right end, their
# output tracks drawn at one length. M18 sits under the timing device M22 and the timing capacitor
# M17 under M19. The nets a stacked pfet takes above its nfet's net go on the top tracks.
proc draw_buf18 {} {
    readnet buf18
    newcell buf18
    chain {{M25 M24} {M1 M2} {M3 M5} {M4 M6} {M16 M15} {M18 M22} {M17 M19} {M20 M21} {M13 M14}
        {M7 M8} M23 {M9 M10} M11 M12} {IN PD PDG} {A AB} {{A AB}} {pdm r1 n8 N1}
    finish buf18
}

# ---- ls25: each pull-down under the pull-up that shares its drain, Y's side first after its gating
# pfet M7 (AB and the stack's node PY stay short), M5 at the Y end; A and AB on the lowest tracks, so
# that the stacked gates' straps never meet
proc draw_ls25 {} {
    readnet ls25
    newcell ls25
    chain {M7 {M2 M4} {M1 M3} M5} {A AB} {Y} {} {A AB Y YB}
    finish ls25
}

# ---- pdrx: the Schmitt inverter on PD (each stack's nfet under its pfet), the NAND that makes
# PD_INT, its inverter and the VDDS detector on the right, with the detector's MIM under the VSS
# rail. Every net has its own track, in an order that keeps the stacked devices' straps apart.
proc draw_pdrx {} {
    readnet pdrx
    newcell pdrx
    set r [chain {{MN1 MP1} {MN2 MP2} MN3 MP3 {MAN1 MAP1} {MAN2 MAP2} {MIN MIP} MDP MDN} \
        {PD VDDS} {PD_INT} {} {SN XA PD VDDS PDN UP SP NUP PD_INT}]
    array set ytr [dict get $r ytr]
    array set span [dict get $r span]
    set xe [dict get $r xe]

    # the MIM under the right end of the VSS rail: bottom plate on the rail, top plate up to NUP
    set c [find cap_mim_m3_1 0 NUP]
    set w [P $c W]
    set l [P $c L]
    set x0 [expr {$xe - $w - 1.86}]
    set y0 [expr {-1.3 - 0.8 - $l - 0.4}]
    lassign [lindex [mims $c 1 1 $x0 $y0] 0] xc yc
    rect m3 [expr {$x0 + 0.5}] [expr {$y0 + $l}] [expr {$x0 + 2.5}] 0
    rect via2 [expr {$x0 + 0.6}] -1.2 [expr {$x0 + 2.4}] -0.1
    rect m4 [expr {$xc - 0.5}] $yc [expr {$xc + 0.5}] [expr {$ytr(NUP) + 0.5}]
    lassign $span(NUP) a b
    rect m3 [expr {min($a, $xc - 0.5)}] [expr {$ytr(NUP) - 0.2}] [expr {max($b, $xc + 0.5)}] [expr {$ytr(NUP) + 0.2}]
    rect m3 [expr {$xc - 0.3}] [expr {$ytr(NUP) - 0.3}] [expr {$xc + 0.3}] [expr {$ytr(NUP) + 0.3}]
    rect via3 [expr {$xc - 0.2}] [expr {$ytr(NUP) - 0.2}] [expr {$xc + 0.2}] [expr {$ytr(NUP) + 0.2}]
    finish pdrx
}

# ---- mod: the drain-supply modulator. The 16 segments (nfet_01v8_lvt, VPA to VMOD) in one row in code
# order, each in its own guard ring (VSS, tied on m1 along the ring tops), with VPA's bus above the row and
# VMOD's below it, each m3 under m4 and both pinned at the right end beside the last segment, which carries
# most of the current. Under VMOD's bus, one column of gate logic a segment (the AND of SEGk and PD's
# inverse: NAND pfets over nfets, then the inverter) on a VSS rail below and a VDDL rail above; each
# column's output rises on m2 under the bus to its segment's gate strap. Left of the row: the bleeder with
# its own column, the PDB inverter, the header pfet and its gate resistor.
array set K {
    nfet_01v8_lvt  {0.16 0.50 0.785 0.57 0.19}
    pfet_01v8_hvt  {0.205 0.55 0.83 0.57 0.19}
}
# rows of the logic (y): VSS rail, ring bottoms of the nfets and pfets, the input jogs, PDB's m3 track, GB
array set modrow {vss1 0 vss2 1.2 nring 1.8 seg 4.6 pdb 5.3 gb 6.0 pring 6.865}

# the device of a model whose terminals (pairs: index net) are all as given
proc mod_find {mod args} {
    global order
    foreach d $order {
        if {![string match $mod [model $d]]} continue
        set ok 1
        foreach {i net} $args {if {[lindex [nodes $d] $i] ne $net} {set ok 0}}
        if {$ok} {return $d}
    }
    error "mod: no $mod with $args"
}
# the generator's cell, as placed (out to the ring's well or implant), against the stripes' layout
proc mod_check {name d} {
    select cell $name
    lassign [box values] a b c e
    select clear
    set w [magic::i2u [expr {$c - $a}]]
    set want [expr {2 * [dict get $d rx] + 0.53}]
    if {abs($w - $want) > 0.02} {error "mod: $name is [format %.3f $w] um wide, not [format %.3f $want]"}
}
# an m1 stripe over a S/D stripe, a via1 on it from y1 to y2, and an m2 strap on to y = to
proc mod_strap {x ylo yhi y1 y2 to} {
    rect m1 [expr {$x - 0.145}] $ylo [expr {$x + 0.145}] $yhi
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect m2 [expr {$x - 0.15}] [expr {min($y1 - 0.06, $to)}] [expr {$x + 0.15}] [expr {max($y2 + 0.06, $to)}]
}
# a small device's stripe i strapped to y = to (via1 over the whole stripe)
proc mod_stripe {d i to} {
    dict with d {
        set x [lindex $xs $i]
        mod_strap $x [expr {$cy - $h}] [expr {$cy + $h}] [expr {$cy - $h + 0.06}] [expr {$cy + $h - 0.06}] $to
    }
    return $x
}
proc mod_via2 {x y1 y2} {rect via2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2}
# m1 pad, via1, m2 pad at (x, y)
proc mod_via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
# a ring side's via strip, its m2 carried on to y = to, and a via2 there when to is on a rail
proc mod_tie {d side to {v2 1}} {
    ringvia $d $side
    set y [expr {$side eq "top" ? [top $d] : [bot $d]}]
    set cx [dict get $d cx]
    set w [expr {[dict get $d rx] - 0.34}]
    set e [expr {$to > $y ? 0.4 : -0.4}]
    rect m2 [expr {$cx - $w}] [expr {min($y, $to + $e)}] [expr {$cx + $w}] [expr {max($y, $to + $e)}]
    if {$v2} {rect via2 [expr {$cx - $w + 0.05}] [expr {$to - 0.3}] [expr {$cx + $w - 0.05}] [expr {$to + 0.3}]}
}
# an nfet (ring bottom on the nfet row) or a pfet (ring bottom on the pfet row) at x
proc mod_n {name cx args} {
    global modrow
    set h [expr {double([P $name W]) / [P $name nf] / 2}]
    return [mod_pitch $name [dev $name $cx [expr {$modrow(nring) + $h + 0.785}] {*}$args]]
}
proc mod_p {name cx args} {
    global modrow
    set h [expr {double([P $name W]) / [P $name nf] / 2}]
    return [mod_pitch $name [dev $name $cx [expr {$modrow(pring) + $h + 0.83}] {*}$args]]
}
# The generator lays thin-oxide fingers of L = 0.15 um at a 0.48 um pitch, not the 0.475 that the
# table above gives nfet_01v8: the stripes are placed again here, and the ring measured.
proc mod_pitch {name d} {
    set nf [P $name nf]
    set p [expr {($nf > 1 ? max([P $name L], 0.19) : [P $name L]) + 0.29}]
    set cx [dict get $d cx]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {lappend xs [expr {$cx + ($k - $nf / 2.0) * $p}]}
    dict set d xs $xs
    dict set d p $p
    dict set d name $name
    dict set d rx [expr {$nf / 2.0 * $p + 0.57}]
    mod_check $name $d
    return $d
}
# a small device's far gate pad (the one no strap reaches) lengthened to m1's least area
proc mod_pads {d} {
    dict with d {
        if {[string match *pfet* [model $name]]} {
            rect m1 [expr {$cx - 0.145}] [expr {$cy + $h + 0.205}] [expr {$cx + 0.145}] [expr {$cy + $h + 0.505}]
        } else {
            rect m1 [expr {$cx - 0.145}] [expr {$cy - $h - 0.16}] [expr {$cx + 0.145}] [expr {$cy - $h - 0.46}]
        }
    }
}
# the gate strap (m1) of a pfet over an nfet at the same x
proc mod_gatestrap {dn dp} {
    set x [dict get $dn cx]
    rect m1 [expr {$x - 0.145}] [expr {[dict get $dn cy] + [dict get $dn h] + 0.16}] \
        [expr {$x + 0.145}] [expr {[dict get $dp cy] - [dict get $dp h] - 0.205}]
}
# an input from the gate strap at x: via1 on the strap (or at xv, on an m1 stub), m2 jog to xs, down
# to the bottom edge (the pin)
proc mod_input {net x xs {xv ""}} {
    global modrow
    if {$xv ne ""} {
        rect m1 [expr {min($x, $xv)}] [expr {$modrow(seg) - 0.15}] [expr {max($x, $xv)}] [expr {$modrow(seg) + 0.15}]
        set x $xv
    }
    mod_via1 $x $modrow(seg)
    rect m2 [expr {min($x, $xs) - 0.15}] [expr {$modrow(seg) - 0.2}] [expr {max($x, $xs) + 0.15}] [expr {$modrow(seg) + 0.2}]
    rect m2 [expr {$xs - 0.15}] $modrow(vss1) [expr {$xs + 0.15}] $modrow(seg)
    pin $net m2 [expr {$xs - 0.15}] $modrow(vss1) [expr {$xs + 0.15}] [expr {$modrow(vss1) + 0.6}]
}

# One AND column: pfets B (PDB), A (input), I (inverter) over nfets in the same order, rings 2.4 um
# apart. Stripes: MPB VDDL|GB, MPA GB|VDDL, MPI VDDL|out, MNB GB|X, MNA X|VSS, MNI VSS|out. X is an m1
# link, GB an m2 track to the inverter's gate strap, PDB an m3 track across every column. The rings of
# MNA and MPI are crossed by the input and the output: they are tied through the substrate and the
# well beside their neighbours' tied rings. Returns {x of the output's m2, the rail tops, y of the
# output's top stripe}.
proc mod_column {in cxb yv} {
    global modrow
    set ma [mod_find pfet_01v8_hvt 1 $in]
    set gb [lindex [nodes $ma] 0]
    set mb [mod_find pfet_01v8_hvt 0 $gb 1 PDB]
    set mi [mod_find pfet_01v8_hvt 1 $gb]
    set na [mod_find nfet_01v8 1 $in]
    set nb [mod_find nfet_01v8 0 $gb 1 PDB]
    set ni [mod_find nfet_01v8 1 $gb]
    set cxa [expr {$cxb + 2.4}]
    set cxi [expr {$cxb + 4.8}]
    set pb [mod_p $mb $cxb viagt 100]
    set pa [mod_p $ma $cxa viagt 100]
    set pi [mod_p $mi $cxi]
    set nb_ [mod_n $nb $cxb viagb 100]
    set na_ [mod_n $na $cxa]
    set ni_ [mod_n $ni $cxi viagb 100]
    foreach {n p} [list $nb_ $pb $na_ $pa $ni_ $pi] {mod_gatestrap $n $p}
    set vr [expr {($modrow(vss1) + $modrow(vss2)) / 2}]
    # VSS and VDDL
    mod_tie $nb_ bot $vr
    mod_tie $ni_ bot $vr
    mod_tie $pb top [expr {$yv + 0.6}]
    mod_tie $pa top [expr {$yv + 0.6}]
    foreach {d i} [list $na_ 1 $ni_ 0] {mod_via2 [mod_stripe $d $i [expr {$vr - 0.4}]] [expr {$vr - 0.3}] [expr {$vr + 0.3}]}
    foreach {d i} [list $pb 0 $pa 1 $pi 0] {mod_via2 [mod_stripe $d $i [expr {$yv + 1.0}]] [expr {$yv + 0.2}] [expr {$yv + 0.8}]}
    foreach d [list $pb $pa $pi $nb_ $na_ $ni_] {mod_pads $d}
    # X
    set cyx [dict get $nb_ cy]
    if {[dict get $na_ cy] != $cyx} {error "mod: $nb and $na differ in width"}
    rect m1 [lindex [dict get $nb_ xs] 1] [expr {$cyx - 0.15}] [lindex [dict get $na_ xs] 0] [expr {$cyx + 0.15}]
    # GB: the track, its straps, and a via onto an m1 stub to the inverter's gate strap
    set x1 [mod_stripe $nb_ 0 [expr {$modrow(gb) + 0.15}]]
    mod_stripe $pb 1 [expr {$modrow(gb) - 0.15}]
    mod_stripe $pa 0 [expr {$modrow(gb) - 0.15}]
    rect m2 [expr {$x1 - 0.15}] [expr {$modrow(gb) - 0.15}] [expr {$cxi - 0.6}] [expr {$modrow(gb) + 0.15}]
    mod_via1 [expr {$cxi - 0.6}] $modrow(gb)
    rect m1 [expr {$cxi - 0.6}] [expr {$modrow(gb) - 0.15}] $cxi [expr {$modrow(gb) + 0.15}]
    # PDB: an m1 stub from the B gate strap, via1 and via2 onto the m3 track
    set xp [expr {$cxb - 0.75}]
    rect m1 $xp [expr {$modrow(pdb) - 0.15}] $cxb [expr {$modrow(pdb) + 0.15}]
    mod_via1 $xp $modrow(pdb)
    rect via2 [expr {$xp - 0.15}] [expr {$modrow(pdb) - 0.15}] [expr {$xp + 0.15}] [expr {$modrow(pdb) + 0.15}]
    # the input, between the B and A rings
    mod_input $in $cxa [expr {$cxb + 1.2}]
    # the output: both inverter drains on one m2 strap
    set xo [mod_stripe $ni_ 1 [expr {[dict get $pi cy] + [dict get $pi h]}]]
    mod_stripe $pi 1 [expr {[dict get $ni_ cy] - [dict get $ni_ h]}]
    return [list $xo [dict get $ni_ cy] [expr {[dict get $pi cy] + [dict get $pi h]}]]
}

# the height of a pfet's ring top above the pfet row
proc mod_ptop {name} {
    global modrow
    return [expr {$modrow(pring) + 2 * (double([P $name W]) / [P $name nf] / 2 + 0.83)}]
}

proc draw_mod {} {
    global modrow order
    readnet mod
    newcell mod
    set segs {}
    for {set k 0} {$k < 16} {incr k} {lappend segs [mod_find nfet_01v8_lvt 0 VPA 2 VMOD 1 G$k]}
    set mbl [mod_find nfet_01v8 0 VMOD 2 VSS]
    set mh [mod_find pfet_01v8_hvt 0 VDDS]
    set rh [mod_find res_high_po_* 1 PD]
    set pdn [mod_find nfet_01v8 0 PDB 1 PD_INT]
    set pdp [mod_find pfet_01v8_hvt 0 PDB 1 PD_INT]

    # ---- the VDDL rail sits over the tallest pfet ring of the logic and under the header's ring top
    set ptop 0
    foreach d $order {if {[model $d] eq "pfet_01v8_hvt" && $d ne $mh} {set ptop [expr {max($ptop, [mod_ptop $d])}]}}
    set yv [expr {$ptop + 0.45}]
    set yv2 [expr {$yv + 1.2}]

    # ---- header gate resistor: segments in series, both ends at the top
    set mod [model $rh]
    set w [string map {p .} [string range $mod end-3 end]]
    set ns 4
    set lseg [expr {double([P $rh L]) / $ns}]
    set pr [expr {$w + 0.48}]
    set rxr [expr {$ns * $w / 2 + ($ns - 1) * 0.24 + 0.565}]
    set cr [expr {$rxr + 0.3}]
    set ypdh [expr {$yv2 + 1.5}]
    set cyr [expr {$ypdh - 0.5 - $lseg / 2}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$mod $rh l $lseg nx $ns viagb 100
    centre $rh $cr $cyr
    set rxs {}
    for {set j 0} {$j < $ns} {incr j} {lappend rxs [expr {$cr + ($j - ($ns - 1) / 2.0) * $pr}]}
    for {set j 0} {$j < $ns - 1} {incr j} {
        set y [expr {$j % 2 ? $cyr + $lseg / 2 + 0.2 : $cyr - $lseg / 2 - 0.2}]
        rect m1 [lindex $rxs $j] $y [lindex $rxs [expr {$j + 1}]] [expr {$j % 2 ? $y + 0.6 : $y - 0.6}]
    }
    set rd [dict create cx $cr cy $cyr rx $rxr ry [expr {$lseg / 2 + 2.645}]]
    mod_tie $rd bot [expr {($modrow(vss1) + $modrow(vss2)) / 2}]
    # PD: the first segment's free end, out to the left edge on m2
    set ye [expr {$cyr + $lseg / 2 + 0.5}]
    via12 [lindex $rxs 0] $ye
    pin PD m2 0 [expr {$ye - 0.3}] [expr {[lindex $rxs 0] + 0.2}] [expr {$ye + 0.3}]

    # ---- header: sources up to the VDDL rail and the ring top, drains down to VDDS, gate strap on the left
    set wh [expr {double([P $mh W]) / [P $mh nf]}]
    set rxh [expr {[P $mh nf] / 2.0 * 0.48 + 0.57}]
    set xlh [expr {$cr + $rxr + 0.085 + 1.5 + 0.3}]
    set cxh [expr {$xlh + 0.35 + $rxh}]
    set dh [mod_pitch $mh [dev $mh $cxh [expr {$modrow(nring) + $wh / 2 + 0.83}] viagt 100]]
    gates $dh $xlh
    rect m1 [expr {$xlh - 0.3}] [expr {[bot $dh] + 0.35}] $xlh $ypdh
    rect m1 [lindex $rxs end] [expr {$ye - 0.3}] $xlh [expr {$ye + 0.3}]
    set ydd [expr {$modrow(vss1) + 0.6}]
    dict with dh {
        set k 0
        foreach x $xs {
            if {$k % 2} {
                mod_strap $x [expr {$cy - $h}] [expr {$cy + $h}] [expr {$cy - $h + 0.06}] [expr {$cy - 0.2}] $ydd
            } else {
                mod_strap $x [expr {$cy - $h}] [expr {$cy + $h}] [expr {$cy + 0.2}] [expr {$cy + $h - 0.06}] [top $dh]
                mod_via2 $x [expr {$yv + 0.1}] [expr {min($yv2, $cy + $h) - 0.1}]
            }
            incr k
        }
    }
    ringvia $dh top
    pin VDDS m2 [expr {[lindex [dict get $dh xs] 1] - 0.15}] $modrow(vss1) [expr {[lindex [dict get $dh xs] end-1] + 0.15}] [expr {$ydd + 0.3}]
    set xnw [expr {$cxh + $rxh + 0.265}]

    # ---- PDB inverter, then the bleeder's column and the bleeder
    set cxp [expr {$xnw + 1.5 + 1.055}]
    set pp [mod_p $pdp $cxp viagt 100]
    set pn [mod_n $pdn $cxp viagb 100]
    mod_gatestrap $pn $pp
    set vr [expr {($modrow(vss1) + $modrow(vss2)) / 2}]
    mod_tie $pn bot $vr
    mod_tie $pp top [expr {$yv + 0.6}]
    mod_via2 [mod_stripe $pn 0 [expr {$vr - 0.4}]] [expr {$vr - 0.3}] [expr {$vr + 0.3}]
    mod_via2 [mod_stripe $pp 0 [expr {$yv + 1.0}]] [expr {$yv + 0.2}] [expr {$yv + 0.8}]
    mod_pads $pn
    mod_pads $pp
    set xq [mod_stripe $pn 1 [expr {[dict get $pp cy] + [dict get $pp h]}]]
    mod_stripe $pp 1 [expr {[dict get $pn cy] - [dict get $pn h]}]
    rect m2 [expr {$xq - 0.2}] [expr {$modrow(pdb) - 0.2}] [expr {$xq + 0.2}] [expr {$modrow(pdb) + 0.2}]
    rect via2 [expr {$xq - 0.15}] [expr {$modrow(pdb) - 0.15}] [expr {$xq + 0.15}] [expr {$modrow(pdb) + 0.15}]
    mod_input PD_INT $cxp [expr {$cxp - 1.2}] [expr {$cxp - 0.6}]
    set nw1 [expr {$cxp - 1.055}]

    set cxb [expr {$cxp + 2.4}]
    lassign [mod_column BLEED $cxb $yv] xo yo
    set nw2 [expr {$cxb + 4.8 + 1.055}]
    set wb [expr {double([P $mbl W]) / [P $mbl nf]}]
    set rxb [expr {[P $mbl nf] / 2.0 * 0.48 + 0.57}]
    set cxl [expr {$nw2 + 1.0 + $rxb + 0.21}]
    set db [mod_n $mbl $cxl viagb 100]
    set xlb [expr {$cxl - $rxb - 0.35}]
    gates $db $xlb
    rect m1 [expr {$xlb - 0.3}] [expr {[dict get $db cy] - [dict get $db h] - 0.39}] $xlb \
        [expr {[dict get $db cy] + [dict get $db h] + 0.39}]
    rect m2 [expr {$xo - 0.15}] [expr {$yo - 0.15}] [expr {$xlb - 0.15}] [expr {$yo + 0.15}]
    mod_via1 [expr {$xlb - 0.15}] $yo
    mod_tie $db bot $vr
    set ym1 [expr {$yv2 + 0.5}]
    dict with db {
        set k 0
        foreach x $xs {
            if {$k % 2} {
                mod_strap $x [expr {$cy - $h}] [expr {$cy + $h}] [expr {$cy + 0.2}] [expr {$cy + $h - 0.06}] [expr {$cy + $h}]
                rect m2 [expr {$x - 0.4}] [expr {$cy + $h}] [expr {$x + 0.4}] [expr {$ym1 + 1.0}]
                rect via2 [expr {$x - 0.3}] [expr {$ym1 + 0.1}] [expr {$x + 0.3}] [expr {$ym1 + 0.9}]
            } else {
                mod_strap $x [expr {$cy - $h}] [expr {$cy + $h}] [expr {$cy - $h + 0.06}] [expr {$cy - 0.2}] [expr {$vr - 0.4}]
                mod_via2 $x [expr {$vr - 0.3}] [expr {$vr + 0.3}]
            }
            incr k
        }
    }
    mod_nwell $nw1 $nw2 $yv

    # ---- the segment row and its columns: each column under its segment, the output on the strap's x
    set hmax 0
    foreach m $segs {set hmax [expr {max($hmax, double([P $m W]) / [P $m nf] / 2)}]}
    # each bus at least 12 um wide, and wider than the fingers that it covers by 9.5 um
    set wbus [expr {max(12.0, $hmax + 9.5)}]
    set cys [expr {$ym1 + $wbus + 0.15}]
    set yrt [expr {$cys + $hmax + 0.785}]
    set ygv [expr {$cys - $hmax - 0.785 - 0.6}]
    set cxb [expr {$cxl + $rxb + 0.21 + 1.0 + 1.055}]
    set xb0 [expr {$cxb - 1.055}]
    set xseg0 ""
    set fingers {}
    for {set k 0} {$k < 16} {incr k} {
        set m [lindex $segs $k]
        lassign [mod_column SEG$k $cxb $yv] xo - yo
        set xl [expr {$xo + 0.15}]
        set nf [P $m nf]
        set L [P $m L]
        set p [expr {($nf > 1 ? max($L, 0.19) : $L) + 0.29}]
        set rx [expr {$nf / 2.0 * $p + 0.57}]
        set d [mod_pitch $m [dev $m [expr {$xl + 0.35 + $rx}] $cys viagt 100]]
        if {$xseg0 eq ""} {set xseg0 [expr {$xl - 0.5}]}
        gates $d $xl
        rect m1 [expr {$xl - 0.3}] $ygv $xl [expr {$cys + [dict get $d h] + 0.39}]
        rect m2 [expr {$xo - 0.15}] $yo $xl $ygv
        mod_via1 [expr {$xl - 0.15}] $ygv
        # drains up into VPA's bus, sources down into VMOD's, a via2 along each strap under its bus
        dict with d {
            set j 0
            foreach x $xs {
                set up [expr {$j % 2}]
                if {$h > 0.6} {
                    set y1 [expr {$up ? $cy + 0.2 : $cy - $h + 0.06}]
                    set y2 [expr {$up ? $cy + $h - 0.06 : $cy - 0.2}]
                } else {
                    set y1 [expr {$cy - $h + 0.06}]
                    set y2 [expr {$cy + $h - 0.06}]
                }
                if {$up} {
                    mod_strap $x [expr {$cy - $h}] [expr {$cy + $h}] $y1 $y2 [expr {$cys + $hmax + 1.0}]
                    mod_via2 $x [expr {$cys + 0.35}] [expr {$cys + $hmax + 0.9}]
                } else {
                    mod_strap $x [expr {$cy - $h}] [expr {$cy + $h}] $y1 $y2 [expr {$cys - $hmax - 1.0}]
                    mod_via2 $x [expr {$cys - $hmax - 0.9}] [expr {$cys - 0.35}]
                }
                incr j
            }
        }
        # fingers and their share of the current fully on (W/L), for the buses' resistance below
        for {set j 0} {$j < $nf} {incr j} {
            lappend fingers [expr {([lindex [dict get $d xs] $j] + [lindex [dict get $d xs] $j+1]) / 2}] \
                [expr {double([P $m W]) / $nf / $L}]
        }
        # the ring's VSS: its top side up to the m1 line along the row
        rect m1 [expr {[dict get $d cx] - $rx + 0.025}] [expr {[top $d] - 0.115}] [expr {[dict get $d cx] + $rx - 0.025}] $yrt
        set right [expr {[dict get $d cx] + $rx + 0.085}]
        puts "MOD segment $k ($m): strap at [format %.2f $xl], ring to [format %.2f $right], column from [format %.2f [expr {$cxb - 1.055}]]"
        set cxb [expr {max($cxb + 7.2, $right + 0.75 - 5.02)}]
        set lastcol [expr {$cxb - 7.2}]
    }
    set nw3 [expr {$lastcol + 4.8 + 1.055}]
    mod_nwell $xb0 $nw3 $yv
    # VSS: the ring tops' line, down at the right end to the VSS rail
    set xv [expr {$right + 0.8}]
    rect m1 $xseg0 [expr {$yrt - 0.15}] [expr {$xv + 0.16}] [expr {$yrt + 0.15}]
    mod_via1 $xv $yrt
    rect m2 [expr {$xv - 0.2}] [expr {$vr - 0.4}] [expr {$xv + 0.2}] $yrt
    rect via2 [expr {$xv - 0.15}] [expr {$vr - 0.3}] [expr {$xv + 0.15}] [expr {$vr + 0.3}]
    set xe [expr {$xv + 3.0}]

    # ---- rails and tracks
    rect m3 0 $modrow(vss1) $xe $modrow(vss2)
    rect m3 $xlh $yv $nw3 $yv2
    rect m3 [expr {$xq - 0.3}] [expr {$modrow(pdb) - 0.2}] [expr {$lastcol - 0.55}] [expr {$modrow(pdb) + 0.2}]
    pin VSS m3 0 $modrow(vss1) 2.0 $modrow(vss2)
    pin VDDL m3 $xlh $yv [expr {$xlh + 2.0}] $yv2

    # ---- VMOD's bus (from the bleeder's drain) and VPA's, m3 under m4, via3 strips clear of the via2s
    set xm0 [expr {$cxl - 1.0}]
    set ym2 [expr {$cys - 0.2}]
    set yp1 [expr {$cys + 0.2}]
    set yp2 [expr {$yp1 + $wbus}]
    foreach {a b} [list $ym1 $ym2 $yp1 $yp2] {
        rect m3 $xm0 $a $xe $b
        rect m4 $xm0 $a $xe $b
    }
    for {set y [expr {$ym1 + 1.4}]} {$y < $cys - $hmax - 1.5} {set y [expr {$y + 1.2}]} {
        rect via3 [expr {$xm0 + 0.2}] $y [expr {$xe - 0.2}] [expr {$y + 0.4}]
    }
    for {set y [expr {$yp2 - 0.6}]} {$y > $cys + $hmax + 1.5} {set y [expr {$y - 1.2}]} {
        rect via3 [expr {$xseg0 + 0.2}] $y [expr {$xe - 0.2}] [expr {$y + 0.4}]
    }
    pin VMOD m4 [expr {$xe - 2.0}] $ym1 $xe $ym2
    pin VPA m4 [expr {$xe - 2.0}] $yp1 $xe $yp2
    # The buses' resistance fully on, by squares: m3 and m4 in parallel (47 mohm/sq each), each
    # finger's current entering at its x and leaving at the pins' centre, weighted by its share
    set total 0.0
    foreach {x w} $fingers {set total [expr {$total + $w}]}
    set xpin [expr {$xe - 1.0}]
    set sorted [lsort -real -stride 2 -index 0 $fingers]
    set cum 0.0
    set drop 0.0
    set xprev [lindex $sorted 0]
    set vs {}
    foreach {x w} $sorted {
        set drop [expr {$drop + $cum * ($x - $xprev)}]
        set cum [expr {$cum + $w / $total}]
        set xprev $x
        lappend vs $x $drop $w
    }
    set drop [expr {$drop + $cum * ($xpin - $xprev)}]
    set rb 0.0
    foreach {x v w} $vs {set rb [expr {$rb + $w / $total * ($drop - $v)}]}
    foreach {name wb} [list VMOD [expr {$ym2 - $ym1}] VPA [expr {$yp2 - $yp1}]] {
        set r($name) [expr {$rb * 0.0235 / $wb}]
    }
    puts "MOD buses: [format %.1f [expr {$xe - $xm0}]] um long, VMOD [format %.2f [expr {$ym2 - $ym1}]] um and VPA [format %.2f [expr {$yp2 - $yp1}]] um wide (m3 under m4); fully on by squares VPA [format %.3f $r(VPA)] ohm, VMOD [format %.3f $r(VMOD)] ohm"
    finish mod
}
# one n-well over a run of pfet rings, from the pfet row to above the tallest ring
proc mod_nwell {x1 x2 yv} {
    global modrow
    rect nwell $x1 [expr {$modrow(pring) - 0.265}] $x2 [expr {$yv - 0.45 + 0.265}]
}

if {[catch {foreach c $cells {draw_$c}} err]} {puts "LAYOUT ERROR: $err\n$errorInfo"}
quit -noprompt
