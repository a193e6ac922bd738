# Two-by-four register file tile

# Every coordinate is in microns. A bit cell is 3.6 um wide and 4.7 um tall, and the
# rows are translated copies, never mirrored, so that every read stack has the same
# orientation. The row footers, the taps and the supply straps take a 2.8 um column
# in the middle of the tile, which keeps every diffusion within 15 um of a tap (LU.2).
set cell_width 3.6
set cell_height 4.7
set columns 4
set rows 2
set footer_x [expr {2 * $cell_width}]
set footer_width 2.8
set tile_width [expr {$columns * $cell_width + $footer_width}]
set tile_height [expr {$rows * $cell_height}]

# horizontal tracks on metal2, bottom edge and top edge within a row
array set track {
    RWLA {0.07 0.33}
    RWLB {0.47 0.73}
    VGND {0.97 1.23}
    FEN  {1.37 1.63}
    WWL  {2.08 2.34}
    VSS  {2.67 2.93}
    VPWR {4.10 4.36}
}

# bitline columns on metal1, centre within a cell
array set bitline {RBLA 0.25 WBL 1.55 RBLB 2.05 WBLB 3.43}

set origin_x 0
set origin_y 0

proc rect {layer x1 y1 x2 y2} {
    global origin_x origin_y
    set x1 [format %.3f [expr {$origin_x + $x1}]]
    set y1 [format %.3f [expr {$origin_y + $y1}]]
    set x2 [format %.3f [expr {$origin_x + $x2}]]
    set y2 [format %.3f [expr {$origin_y + $y2}]]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# left edge of a bit column, the footer column sitting between bits 1 and 2
proc cell_x {column} {
    global cell_width footer_width
    expr {$column * $cell_width + ($column >= 2 ? $footer_width : 0)}
}

# contact centred on a point; Magic draws via1 with its metal enclosure
proc cut {layer x y} {
    set half [expr {$layer eq "via1" ? 0.13 : 0.085}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# local interconnect up to metal2: mcon, metal1 pad and via1
proc stack {x y} {
    cut mcon $x $y
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    cut via1 $x $y
}

# diffusion contact with its local interconnect pad, extended above and below
proc diffcontact {type x y} {
    cut $type $x $y
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# poly contact with its poly pad and local interconnect, extended along x or y
proc polycontact {x y along} {
    cut pc $x $y
    if {$along eq "x"} {
        rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
        rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    } else {
        rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
        rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    }
}

# read stack: bitline contact, access gate, data gate, virtual ground contact
proc read_stack {x} {
    rect ndiff [expr {$x - 0.145}] 0.875 [expr {$x + 0.965}] 1.375
    rect poly [expr {$x + 0.155}] 0.465 [expr {$x + 0.305}] 1.505
    rect poly [expr {$x + 0.515}] 0.745 [expr {$x + 0.665}] 1.865
    rect nfetlvt [expr {$x + 0.155}] 0.875 [expr {$x + 0.305}] 1.375
    rect nfetlvt [expr {$x + 0.515}] 0.875 [expr {$x + 0.665}] 1.375
    diffcontact ndc $x 1.10
    cut mcon $x 1.10
    diffcontact ndc [expr {$x + 0.82}] 1.10
    stack [expr {$x + 0.82}] 1.10

    # access gate contact, offset left to clear the data gate
    polycontact [expr {$x + 0.13}] 0.60 x
}

proc bitcell {x y} {
    global origin_x origin_y
    set origin_x $x
    set origin_y $y

    # read stacks, port A then port B, one read-stack pitch apart
    read_stack 0.25
    read_stack 2.05

    # data gates of both stacks, joined to the storage gate of Q
    rect poly 0.765 1.715 2.795 1.865

    # read wordline contacts to metal2
    rect li 0.215 0.515 0.835 0.685
    rect li 0.665 0.115 0.835 0.685
    stack 0.75 0.20
    rect li 2.015 0.515 2.685 0.685
    stack 2.60 0.60

    # nMOS row: write pair and pull-downs
    rect ndiff 1.405 2.485 2.105 3.035
    rect ndiff 2.105 2.615 2.875 3.035
    rect ndiff 2.875 2.485 3.575 3.035

    # pMOS row: pull-ups
    rect pdiff 1.865 4.085 3.115 4.505

    # gates: write, QB, Q, write
    rect poly 1.705 2.075 1.855 3.165
    rect poly 2.185 2.485 2.335 4.635
    rect poly 2.645 1.715 2.795 4.635
    rect poly 3.125 2.075 3.275 3.165

    # nMOS contacts: WBL, Q, VSS, QB, WBLB
    foreach cx {1.55 2.01 2.49 2.97 3.43} {
        diffcontact ndc $cx 2.80
    }
    cut mcon 1.55 2.80
    cut mcon 3.43 2.80
    stack 2.49 2.80

    # pMOS contacts: Q, VPWR, QB
    foreach cx {2.01 2.49 2.97} {
        diffcontact pdc $cx 4.23
    }
    stack 2.49 4.23

    # write wordline, both gates on one strip of local interconnect
    polycontact 1.78 2.21 x
    polycontact 3.20 2.21 x
    rect li 1.615 2.125 3.365 2.295
    stack 2.60 2.21

    # cross-coupling: QB to the gate of Q's pull-down, Q to the gate of QB's
    polycontact 2.26 3.31 y
    polycontact 2.72 3.73 y
    rect li 1.805 2.635 1.975 4.395
    rect li 1.805 3.645 2.805 3.815
    rect li 2.885 2.635 3.055 3.395
    rect li 2.175 3.225 3.175 3.395
    rect li 3.005 3.225 3.175 4.395
}

# two-finger footer on VGND, gate FEN, with its taps
proc footer {x y} {
    global origin_x origin_y
    set origin_x $x
    set origin_y $y

    rect ndiff -0.145 0.875 1.065 2.375
    rect poly 0.155 0.465 0.305 2.505
    rect poly 0.615 0.465 0.765 2.505
    rect poly -0.165 0.465 0.765 0.735

    # source, drain, source contact columns
    foreach cx {0 0.46 0.92} {
        foreach cy {1.04 1.38 1.72 2.06} {
            cut ndc $cx $cy
        }
    }
    rect li -0.085 0.875 0.085 2.965
    rect li 0.375 0.875 0.545 2.225
    rect li 0.835 0.875 1.005 2.965
    stack 0 2.80
    stack 0.92 2.80
    stack 0.46 1.10

    # gate contact up to the FEN track
    polycontact 0 0.60 x
    cut mcon 0 0.60
    rect metal1 -0.16 0.44 0.16 1.66
    cut via1 0 1.50

    # substrate tap on VSS, well tap on VPWR
    rect psubdiff 1.395 2.595 1.805 3.005
    cut psc 1.60 2.80
    rect li 1.515 2.635 1.685 2.965
    stack 1.60 2.80
    rect nsubdiff 0.695 4.025 1.105 4.435
    cut nsc 0.90 4.23
    rect li 0.815 4.065 0.985 4.395
    stack 0.90 4.23
}

# draw
puts "tile: drawing [expr {$rows * $columns}] bit cells and $rows footers"
load tile
drc off

# start empty, even where Magic found an older tile.mag on its search path
box values -100um -100um 100um 100um
erase
erase labels

for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $cell_height}]
    for {set column 0} {$column < $columns} {incr column} {
        bitcell [cell_x $column] $y
    }
    footer [expr {$footer_x + 0.5}] $y
}
set origin_x 0
set origin_y 0

# wells and tracks along each row
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $cell_height}]
    rect nwell 0 [expr {$y + 3.6}] $tile_width [expr {$y + 4.685}]
    foreach name [array names track] {
        lassign $track($name) bottom top
        rect metal2 0 [expr {$y + $bottom}] $tile_width [expr {$y + $top}]
    }
}

# bitlines along each column
for {set column 0} {$column < $columns} {incr column} {
    foreach name [array names bitline] {
        set x [expr {[cell_x $column] + $bitline($name)}]
        rect metal1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] $tile_height
    }
}

# supply straps joining the rows
set vss_x [expr {$footer_x + 0.5 + 1.60}]
set vpwr_x [expr {$footer_x + 0.5 + 2.08}]
rect metal1 [expr {$vss_x - 0.115}] 0 [expr {$vss_x + 0.115}] $tile_height
rect metal1 [expr {$vpwr_x - 0.115}] 0 [expr {$vpwr_x + 0.115}] $tile_height
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $cell_height}]
    cut via1 $vpwr_x [expr {$y + 4.23}]
    rect metal1 [expr {$vpwr_x - 0.16}] [expr {$y + 4.07}] [expr {$vpwr_x + 0.16}] [expr {$y + 4.39}]
}

# ports, in the order of the schematic
set index 0
proc pin {name layer x1 y1 x2 y2} {
    global index
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [incr index]
}

foreach name {WWL RWLA RWLB FEN VGND} {
    lassign $track($name) bottom top
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $cell_height}]
        pin $name$row metal2 0 [expr {$y + $bottom}] 0.3 [expr {$y + $top}]
    }
}
foreach name {WBL WBLB RBLA RBLB} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {[cell_x $column] + $bitline($name)}]
        pin $name$column metal1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] 0.3
    }
}
lassign $track(VPWR) bottom top
pin VPWR metal2 0 $bottom 0.3 $top
lassign $track(VSS) bottom top
pin VSS metal2 0 $bottom 0.3 $top

# check, then write both views
select top cell
drc on
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "tile: [format %.2f $tile_width] um x [format %.2f $tile_height] um, $errors Magic DRC errors"
if {$errors > 0} {
    foreach {why boxes} [drc listall why] {
        puts "tile: [llength $boxes] x $why"
        foreach b [lrange $boxes 0 3] { puts "tile:   at [lmap v $b {expr {$v / 200.0}}] um" }
    }
}

file mkdir build/layout
gds write build/layout/tile.gds
save build/layout/tile
puts "tile: wrote build/layout/tile.mag and build/layout/tile.gds"
quit -noprompt
