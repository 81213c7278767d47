# AUTERN core layout: the switch (sw), the final driver stages (drv_pre, drv_out) and the shunt bank
# (bank), each a leaf cell of the kit's own Magic device generators, wired here by hand.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# Every device size (W, L, nf, m, MF, a resistor's L) is read from build/netlist/CELL.spice, the
# netlist of cells/CELL.sch, so a size is set in one place. Units are um. Writes build/gds/CELL.gds.
# CORE_CELLS (environment) limits the run to some cells.

set root [file normalize [file join [file dirname [info script]] ..]]
set cells {sw drv_out drv_pre bank}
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
# the device of a model whose terminal number i is on net
proc find {mod i net} {
    global order
    foreach d $order {if {[model $d] eq $mod && [lindex [nodes $d] $i] eq $net} {return $d}}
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
# the ring's metal), guard-ring centre in y and in x. The S/D stripes lie at a pitch of L + 0.29.
array set K {
    nfet_g5v0d10v5 {0.16 0.65 0.965 0.67}
    pfet_g5v0d10v5 {0.205 0.70 1.01 0.67}
    nfet_01v8      {0.16 0.50 0.785 0.57}
    pfet_01v8      {0.205 0.55 0.83 0.57}
}
proc dev {name cx cy args} {
    global K
    set L [P $name L]
    set nf [P $name nf]
    set wf [expr {double([P $name W]) / $nf}]
    set mod [model $name]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$mod $name w $wf l $L nf $nf m [P $name m] \
        guard 1 topc 1 botc 1 {*}$args
    centre $name $cx $cy
    set p [expr {$L + 0.29}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {lappend xs [expr {$cx + ($k - $nf / 2.0) * $p}]}
    lassign $K($mod) gpi gbo ry rx
    set h [expr {$wf / 2.0}]
    return [dict create cx $cx cy $cy h $h L $L nf $nf p $p xs $xs gpi $gpi gbo $gbo \
                ry [expr {$h + $ry}] rx [expr {$nf / 2.0 * $p + $rx}]]
}
# S/D stripes: a via1 along each, and an m2 strap from it to y = ys (sources: even stripes, the
# outer ones included) or y = yd (drains: odd stripes, each shared by two fingers). With half = 1
# each stripe is strapped only on the half that faces its rail, so that no m2 drain strap runs
# beside a source strap (less drain capacitance, at a little more m1 resistance on the far half).
proc sd {d ys yd {half 0} {w2 0.3}} {
    dict with d {
        set k 0
        foreach x $xs {
            set to [expr {$k % 2 ? $yd : $ys}]
            set up [expr {$to > $cy}]
            set y1 [expr {$half && $up ? $cy + 0.2 : $cy - $h}]
            set y2 [expr {$half && !$up ? $cy - 0.2 : $cy + $h}]
            rect m1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
            rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.06}] [expr {$x + 0.13}] [expr {$y2 - 0.06}]
            rect m2 [expr {$x - $w2 / 2}] [expr {$up ? $y1 : $y2}] [expr {$x + $w2 / 2}] $to
            incr k
        }
    }
}
# m1 buses over the gate pads at both ends, from x = xl (where a strap joins them) to the last pad
proc gates {d xl} {
    dict with d {
        set xr [expr {[lindex $xs end] - 0.165}]
        rect m1 $xl [expr {$cy + $h + $gpi}] $xr [expr {$cy + $h + $gbo}]
        rect m1 $xl [expr {$cy - $h - $gpi}] $xr [expr {$cy - $h - $gbo}]
    }
}
# a via1 strip on the guard ring's metal side (drawn by the generator with viagt/viagb 100)
proc ringvia {d side} {
    dict with d {
        set y [expr {$side eq "top" ? $cy + $ry : $cy - $ry}]
        rect m1 [expr {$cx - $rx + 0.34}] [expr {$y - 0.13}] [expr {$cx + $rx - 0.34}] [expr {$y + 0.13}]
        rect via1 [expr {$cx - $rx + 0.4}] [expr {$y - 0.13}] [expr {$cx + $rx - 0.4}] [expr {$y + 0.13}]
    }
}
proc top {d} {dict with d {return [expr {$cy + $ry}]}}
proc bot {d} {dict with d {return [expr {$cy - $ry}]}}

# An inverter stage centred at x = cx: nfet n below, pfet p above; gate strap on the left, the
# drains on an m2 bus between the two devices (returned: {xl ybus}), supply rails of width rw.
proc inverter {n p cx ybot rw} {
    set wn [expr {double([P $n W]) / [P $n nf]}]
    set wp [expr {double([P $p W]) / [P $p nf]}]
    set dn [dev $n $cx [expr {$ybot + $rw + 0.2 + $wn / 2 + 0.965}] viagb 100]
    set yb [expr {[top $dn] + 1.3}]
    set dp [dev $p $cx [expr {$yb + 1.3 + $wp / 2 + 1.01}] viagt 100]
    set xl [expr {$cx - max([dict get $dn rx], [dict get $dp rx]) - 0.35}]
    gates $dn $xl
    gates $dp $xl
    rect m1 [expr {$xl - 0.5}] [expr {[bot $dn] + 0.35}] $xl [expr {[top $dp] - 0.35}]
    sd $dn [expr {[bot $dn] - 0.1}] $yb
    sd $dp [expr {[top $dp] + 0.1}] $yb
    ringvia $dn bot
    ringvia $dp top
    set xd [expr {min([lindex [dict get $dn xs] 1], [lindex [dict get $dp xs] 1])}]
    rect m2 [expr {$xd - 0.15}] [expr {$yb - 0.4}] [expr {$cx + max([dict get $dn rx], [dict get $dp rx])}] [expr {$yb + 0.4}]
    return [list $xl $yb [bot $dn] [top $dp] $dn $dp]
}

proc newcell {name} {
    load $name -force
    box values 0 0 0 0
}
proc finish {name} {
    global root
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set n 0
    foreach {why boxes} [drc listall why] {puts "DRC $name: $why ([llength $boxes]) [lrange $boxes 0 3]"; incr n [llength $boxes]}
    puts "CELL $name: Magic DRC errors $n"
    gds write $root/build/gds/$name.gds
}

# ---- sw: the switch. One row of fingers; sources (outer stripes too) down to the VSS bus, drains
# up over the gate bus to the drain bus (m2 and m3); gate pads at both ends of every finger on one
# gate bus closed by a strap on the left, where drv_out drives it (port G).
proc draw_sw {} {
    readnet sw
    newcell sw
    set d [dev M1 0 0 viagb 100]
    set xl [expr {-[dict get $d rx] - 0.35}]
    gates $d $xl
    rect m1 [expr {$xl - 1.0}] [expr {[bot $d] + 0.35}] $xl [expr {[top $d] - 0.35}]
    rect via1 [expr {$xl - 0.9}] -2 [expr {$xl - 0.1}] 2
    pin G m2 [expr {$xl - 1.0}] -2.1 $xl 2.1
    set x0 [expr {[lindex [dict get $d xs] 0] - 0.3}]
    set x1 [expr {[lindex [dict get $d xs] end] + 0.3}]
    # drain bus: peak drain current about 25 mA; 4 um of m2 under 4 um of m3 (via2 between)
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

# ---- drv_out: the last inverter over its VDDG decoupling. The MIM units (top plate VDDG, bottom
# plate VSS) share one m3 bottom-plate sheet; their top plates rise on m4 bars to a bar above the
# array and on to the VDDG rail. The inverter sits above, G (to the switch's strap) on its right.
proc draw_drv_out {} {
    readnet drv_out
    newcell drv_out
    set c [find cap_mim_m3_1 0 VDDG]
    set w [P $c W]
    set l [P $c L]
    set m [P $c m]
    set ncol [expr {int(ceil(sqrt($m)))}]
    set nrow [expr {($m + $ncol - 1) / $ncol}]
    set cs [mims $c $m $ncol 0 0]
    set gw [expr {$ncol * ($w + 1.86)}]
    set gh [expr {$nrow * ($l + 1.4) - 1.0}]
    rect m3 0 0 $gw $gh
    set bw [expr {min($w / 2.0, 6.0)}]
    foreach xy $cs {
        lassign $xy x y
        rect m4 [expr {$x - $bw / 2}] $y [expr {$x + $bw / 2}] [expr {$gh + 2.5}]
    }
    # the inverter, VSS rail 3 um above the array
    set n [find nfet_g5v0d10v5 0 G]
    set p [find pfet_g5v0d10v5 0 G]
    set rw 1.5
    set rx [expr {max([P $n nf] / 2.0 * ([P $n L] + 0.29), [P $p nf] / 2.0 * ([P $p L] + 0.29)) + 0.67}]
    set cx [expr {$gw - $rx - 2.0}]
    lassign [inverter $n $p $cx [expr {$gh + 3.0}] $rw] xl yb ybot ytop
    pin IN m1 [expr {$xl - 0.5}] [expr {$yb - 0.4}] $xl [expr {$yb + 0.4}]
    pin G m2 [expr {$cx + $rx}] [expr {$yb - 0.4}] $gw [expr {$yb + 0.4}]
    set x1 [expr {$xl - 0.5}]
    pin VSS m2 $x1 [expr {$ybot - 0.13 - $rw}] $gw [expr {$ybot + 0.13}]
    pin VDDG m2 $x1 [expr {$ytop - 0.13}] $gw [expr {$ytop + 0.13 + $rw}]
    # VSS: the bottom-plate sheet up to the VSS rail
    rect m3 $x1 $gh [expr {$x1 + 4}] [expr {$ybot + 0.13}]
    rect via2 [expr {$x1 + 0.1}] [expr {$ybot - 0.03 - $rw}] [expr {$x1 + 3.9}] [expr {$ybot + 0.03}]
    # VDDG: an m4 riser from the top-plate bar to the VDDG rail (via3, m3, via2)
    set xv [expr {$x1 - 6}]
    rect m4 [expr {[lindex $cs 0 0] - $bw / 2}] [expr {$gh + 0.5}] [expr {max($xv + 4, [lindex $cs $ncol-1 0] + $bw / 2)}] [expr {$gh + 2.5}]
    rect m4 $xv [expr {$gh + 0.5}] [expr {$xv + 4}] [expr {$ytop + 0.13 + $rw}]
    rect m3 $xv [expr {$ytop - 0.13}] [expr {$xv + 4}] [expr {$ytop + 0.13 + $rw}]
    rect via3 [expr {$xv + 0.1}] [expr {$ytop - 0.03}] [expr {$xv + 1.8}] [expr {$ytop + 0.03 + $rw}]
    rect m2 $xv [expr {$ytop - 0.13}] $x1 [expr {$ytop + 0.13 + $rw}]
    rect via2 [expr {$xv + 2.2}] [expr {$ytop - 0.03}] [expr {$xv + 3.9}] [expr {$ytop + 0.03 + $rw}]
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
        lassign [inverter $n $p $cx 0 $rw] xl yb ybot ytop_s
        if {$prev eq ""} {
            pin IN m1 [expr {$xl - 0.5}] [expr {$yb - 0.4}] $xl [expr {$yb + 0.4}]
        } else {
            lassign $prev xp yp
            rect m2 $xp [expr {$yp - 0.4}] $xl [expr {$yp + 0.4}]
            rect via1 [expr {$xl - 0.5}] [expr {$yp - 0.35}] $xl [expr {$yp + 0.35}]
        }
        set ytop [expr {max($ytop, $ytop_s)}]
        set out [lindex [nodes $n] 0]
        set prev [list [expr {$cx + $rx}] $yb]
        lappend stages [list $cx $rx $ybot $ytop_s]
        set x [expr {$cx + $rx + 2.2}]   ;# HV n-wells 2 um apart (nwell.8)
        set in $out
    }
    set xend [expr {$x - 1.0}]
    pin OUT m2 [lindex $prev 0] [expr {$yb - 0.4}] $xend [expr {$yb + 0.4}]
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

if {[catch {foreach c $cells {draw_$c}} err]} {puts "LAYOUT ERROR: $err\n$errorInfo"}
quit -noprompt
