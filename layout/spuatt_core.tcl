# spuatt_core layout: the slave and master dividers (Ms, Mm and the arms sp, sn, mp, mn).
# Places the kit's own devices (Magic's sky130 device generators) and wires them by hand.
# Run from the output folder (the Makefile's layout target):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc spuatt_core.tcl
# Writes spuatt_core.gds there. All figures are in um, on Magic's 5 nm grid.

cellname rename (UNNAMED) spuatt_core
load spuatt_core
snap internal
drc off

proc um {v} { return "[format %.3f $v]um" }
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
# one instance of cell, its origin at (x, y), all in one orientation
proc place {cell name x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}
# met1-met2 via on a met1 shape at (x, y)
proc via1 {x y} { rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}] }
# met2-met3 via at (x, y), with landing pads on both metals
proc via2 {x y} {
    rect metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
# vertical met2 stub of width 0.4 from y1 to y2 at x
proc stub {x y1 y2} { rect metal2 [expr {$x-0.2}] [expr {min($y1,$y2)-0.2}] [expr {$x+0.2}] [expr {max($y1,$y2)+0.2}] }
# substrate tap ring on vss: p+ tap, li and met1, 0.6 wide, around the inner box given
proc ring {x1 y1 x2 y2} {
    set w 0.6
    foreach {a b c d} [list [expr {$x1-$w}] [expr {$y1-$w}] [expr {$x2+$w}] $y1 \
                            [expr {$x1-$w}] $y2 [expr {$x2+$w}] [expr {$y2+$w}] \
                            [expr {$x1-$w}] $y1 $x1 $y2 \
                            $x2 $y1 [expr {$x2+$w}] $y2] {
        rect psd $a $b $c $d
        rect locali $a $b $c $d
        rect metal1 $a $b $c $d
        # contacts along the middle of each side, 0.17 in from the tap's edges
        set e 0.17
        rect psc [expr {$a+$e}] [expr {$b+$e}] [expr {$c-$e}] [expr {$d-$e}]
        rect mcon [expr {$a+$e}] [expr {$b+$e}] [expr {$c-$e}] [expr {$d-$e}]
    }
}

# ---- devices ----------------------------------------------------------------------------
# Arm unit: res_high_po 5.73/1, the one unit cell of arms and tap string (whole units match,
# heads counted in sigma(R)). No guard ring of its own: the array has one.
set runit [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 w 5.73 l 1 guard 0]
# Ms and Mm finger group: nfet_01v8_lvt two fingers of 4/2 (W/L 16/2 in four fingers a device),
# gate contacts on top only, so the drains and sources leave at the bottom.
set mpair [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 4 l 2 nf 2 guard 0 topc 1 botc 0]
# Dummy: one finger of the same 4/2, its own island, every terminal on vss
set mdum [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 4 l 2 nf 1 guard 0 topc 1 botc 0]

# ---- arm array --------------------------------------------------------------------------
# 10 x 10 units: the 8 x 8 of the arms and a ring of dummies. Unit cell 5.73 x 5.16; 0.48
# between heads as the generator spaces them. Row i at y = -i*PY, column j at x = j*PX.
set PX 6.21
set PY 5.64
set RW 2.865
set RH 2.58
# each row holds the arms A B C D D C B A: sp mp mn sn sn mn mp sp. An arm runs down one
# column and up its mirror column, so all four centroids sit at the array's centre.
set armcol {sp mp mn sn sn mn mp sp}
# the net at the top of each column: start of the arm on the left half, end on the right
set topnet {inp refp refn inn dn mn mp dp}

for {set i 0} {$i < 10} {incr i} {
    for {set j 0} {$j < 10} {incr j} {
        set x [expr {$j*$PX}]
        set y [expr {-$i*$PY}]
        if {$i == 0 || $i == 9 || $j == 0 || $j == 9} {
            place $runit Rd_${i}_$j $x $y
            # dummy: both heads shorted by met1 and tied to the ring (below)
            rect metal1 [expr {$x-2.845}] [expr {$y-2.52}] [expr {$x+2.845}] [expr {$y+2.52}]
        } else {
            place $runit R[lindex $armcol [expr {$j-1}]]_${i}_$j $x $y
        }
    }
}
# series straps down each column, rows 1 to 8: the lower head of one unit to the upper head
# of the next, every strap the same 0.6 um long met1 plate
for {set j 1} {$j <= 8} {incr j} {
    set x [expr {$j*$PX}]
    for {set i 1} {$i < 8} {incr i} {
        set y [expr {-$i*$PY}]
        rect metal1 [expr {$x-2.5}] [expr {$y-3.3}] [expr {$x+2.5}] [expr {$y-2.3}]
    }
}
# substrate ring around the array, 0.8 um clear of the heads
set ax1 [expr {-$RW-0.8}]
set ax2 [expr {9*$PX+$RW+0.8}]
set ay1 [expr {-9*$PY-$RH-0.8}]
set ay2 [expr {$RH+0.8}]
ring $ax1 $ay1 $ax2 $ay2
for {set k 0} {$k < 10} {incr k} {
    set x [expr {$k*$PX}]
    set y [expr {-$k*$PY}]
    rect metal1 [expr {$x-2.0}] $ay1 [expr {$x+2.0}] [expr {-9*$PY-2.0}]
    rect metal1 [expr {$x-2.0}] 2.0 [expr {$x+2.0}] $ay2
    rect metal1 $ax1 [expr {$y-2.0}] [expr {-2.0}] [expr {$y+2.0}]
    rect metal1 [expr {9*$PX+2.0}] [expr {$y-2.0}] $ax2 [expr {$y+2.0}]
}
# the turn at the foot of each arm: met2 down from row 8's lower head to a met2 track below
# the ring. Nested tracks (sn innermost, sp outermost) cross nothing. The slave's two turns
# (sp 7 pitches, sn 1) and the master's (mp 5, mn 3) have the same total length.
set turn {sp 3 mp 2 mn 1 sn 0}
foreach {arm k} $turn {
    set j1 [expr {[lsearch $armcol $arm]+1}]
    set j2 [expr {8-[lsearch $armcol $arm]}]
    set yt [expr {$ay1-0.6-1.0-$k*1.0}]
    foreach j [list $j1 $j2] {
        set x [expr {$j*$PX}]
        via1 $x [expr {-8*$PY-1.5}]
        stub $x [expr {-8*$PY-1.5}] $yt
    }
    rect metal2 [expr {$j1*$PX-0.2}] [expr {$yt-0.25}] [expr {$j2*$PX+0.2}] [expr {$yt+0.25}]
}

# ---- channel: one met3 track a net between the array and the transistor row ------------
# from the array up: the port ends, then the divider nodes that the transistors share
set tracks {inp refp refn inn dn mn mp dp}
set ty0 [expr {$ay2+0.6+1.3}]
foreach net $tracks {
    set ty($net) [expr {$ty0+1.2*[lsearch $tracks $net]}]
}
set cy [expr {$ty(dp)+0.3+1.0+0.6+0.8+2.285}]

# ---- Ms and Mm: one row, A B B A, each finger group its own island ----------------------
# islands: dummy, Ms, Mm, Mm, Ms, dummy, 1 um apart. The bars of each group are listed
# left to right; each net has three bars in all, so dp and dn (and mp and mn) see the
# same junction area. xc puts the row over the array's centre.
set xc [expr {4.5*$PX}]
set isl [list \
    Dl $mdum 1.29 {vss vss} \
    Msa $mpair 2.435 {dn dp dn} \
    Mma $mpair 2.435 {mn mp mn} \
    Mmb $mpair 2.435 {mp mn mp} \
    Msb $mpair 2.435 {dp dn dp} \
    Dr $mdum 1.29 {vss vss}]
set x [expr {$xc-14.82}]
foreach {name cell hw nets} $isl {
    set x [expr {$x+$hw}]
    place $cell $name $x $cy
    set xi($name) $x
    set n [llength $nets]
    for {set b 0} {$b < $n} {incr b} {
        set bx [expr {$x-$hw+0.145+$b*2*($hw-0.145)/($n-1)}]
        set net [lindex $nets $b]
        if {$net eq "vss"} {
            # dummy's drain and source down to the ring
            rect metal1 [expr {$bx-0.115}] [expr {$cy-3.085}] [expr {$bx+0.115}] [expr {$cy-2.0}]
        } else {
            # bar to the net's track: met1 landing, via, met2 down
            rect metal1 [expr {$bx-0.16}] [expr {$cy-1.92}] [expr {$bx+0.16}] [expr {$cy-1.6}]
            via1 $bx [expr {$cy-1.76}]
            stub $bx [expr {$cy-1.76}] $ty($net)
            via2 $bx $ty($net)
            lappend stubx($net) $bx
        }
    }
    set x [expr {$x+$hw+1.0}]
}
# one gate strap for vg over Ms's and Mm's gate contacts; the dummies' gates to the ring
rect metal1 [expr {$xi(Msa)-2.125}] [expr {$cy+2.005}] [expr {$xi(Msb)+2.125}] [expr {$cy+2.6}]
foreach d {Dl Dr} {
    rect metal1 [expr {$xi($d)-0.98}] [expr {$cy+2.005}] [expr {$xi($d)+0.98}] [expr {$cy+3.085}]
}
set mx1 [expr {$xi(Dl)-1.29-0.8}]
set mx2 [expr {$xi(Dr)+1.29+0.8}]
ring $mx1 [expr {$cy-2.285-0.8}] $mx2 [expr {$cy+2.285+0.8}]
# the two rings joined on met1 down the channel's left side (under the met3 tracks)
rect metal1 [expr {$mx1-0.6}] [expr {$ay2}] $mx1 [expr {$cy-2.285-0.8}]

# ---- the arms' ends up to their tracks --------------------------------------------------
# met2 from row 1's upper head; the stubs of columns 5 and 6 sit between the bars above them
set offset {0 0 0 0 1.0 0.6 0 0}
for {set c 0} {$c < 8} {incr c} {
    set net [lindex $topnet $c]
    set x [expr {($c+1)*$PX+[lindex $offset $c]}]
    via1 $x [expr {-$PY+1.5}]
    stub $x [expr {-$PY+1.5}] $ty($net)
    via2 $x $ty($net)
    lappend stubx($net) $x
}
foreach net $tracks {
    set xs [lsort -real $stubx($net)]
    set x1 [expr {min([lindex $xs 0], $ax1)-0.3}]
    set x2 [expr {[lindex $xs end]+0.3}]
    rect metal3 $x1 [expr {$ty($net)-0.3}] $x2 [expr {$ty($net)+0.3}]
}

# ---- ports, labelled on metal in the top cell -------------------------------------------
set portno 0
proc pin {net layer x1 y1 x2 y2} {
    global portno
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    port make [incr portno]
}
foreach net $tracks {
    set x [expr {$ax1-0.3}]
    pin $net metal3 $x [expr {$ty($net)-0.3}] [expr {$x+0.6}] [expr {$ty($net)+0.3}]
}
pin vg metal1 [expr {$xc-0.3}] [expr {$cy+2.1}] [expr {$xc+0.3}] [expr {$cy+2.5}]
pin vss metal1 $ax1 $ay2 [expr {$ax1+0.6}] [expr {$ay2+0.6}]

select top cell
puts "spuatt_core: [box values] um"
gds write spuatt_core.gds
quit -noprompt
