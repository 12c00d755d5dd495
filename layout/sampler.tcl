# ------------------------------------------------------------------------------
# sampler.tcl              mixer and first filter layout
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
# Keep these in step with xschem/sampler.sch.

set history_units    20      ;# CH1 units on each of i1p i1n q1p q1n, even
set rotating_units   10      ;# CR1 units on each of cra crb crc crd, even
set unit             7.05    ;# cap_cmim side, um
set mixer_width      6.0     ;# two fingers, um
set rotation_width   2.5     ;# two fingers, um
set hold_width       1.0     ;# one finger, um
set length           0.13
set output           build/layout/sampler.gds

# array and switch row
set pitch          [expr {$unit + 1.8}]
set plate          [expr {$unit / 2 - 0.2}]
set columns        16
set switch_pitch   2.4

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# horizontal and vertical bars by centre line and half width
proc across {layer x1 x2 y half} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc along {layer x half y1 y2} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc cut {layers x y width height} {
    foreach layer $layers {across $layer [expr {$x - $width / 2}] [expr {$x + $width / 2}] $y [expr {$height / 2}]}
}

proc pin {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
    port make
}

# TopMetal2 down to a Metal3 track
proc drop {x y} {
    cut via6 $x $y 1.9 1.9
    cut via5 $x $y 1.26 1.26
    cut m4   $x $y 1.26 0.8
    cut {via4 via3} $x $y 1.0 0.6
}

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

drc off
set capacitor [magic::gencell_makecell sg13g2::cap_cmim w $unit l $unit doports 0]
foreach {kind width fingers} [list mixer $mixer_width 2 rotation $rotation_width 2 hold $hold_width 1] {
    set cell($kind) [magic::gencell_makecell sg13g2::sg13_lv_nmos w [expr {$width / $fingers}] \
        l $length nf $fingers topc 0 botc 1 guard 0]
    load $cell($kind)
    findlabel [expr {$fingers == 1 ? "S" : "S1"}]
    set channel($kind) [lindex [box values] 1]
    findlabel [expr {$fingers == 1 ? "G" : "G0"}]
    set gate($kind) [lindex [box values] 1]
    findlabel [expr {$fingers == 1 ? "D" : "D0"}]
    set finger_pitch [expr {-2.0 * [lindex [box values] 0] / $fingers}]

    # erase the generator's pin labels, because equal names merge nets once signoff flattens the layout
    select top cell
    erase labels
}
load sampler

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------
# Gates run below the switch row, drains and sources above it, then vss under
# the Metal5 plane of the array.

set y 0.5
foreach net {p1 p2 p3 p4 r1 r2 r3 r4 hold} {set track($net) $y; set y [expr {$y + 0.8}]}
set tap_low   [expr {$y + 0.6}]
set tallest   [expr {max($mixer_width / 2, $rotation_width / 2, $hold_width)}]
set row       [expr {$tap_low + 1.3 + $tallest / 2}]
set tap_high  [expr {$row + $tallest / 2 + 1.0}]
set y         [expr {$tap_high + 1.3}]
foreach net {rf cra crb crc crd i1p q1p i1n q1n} {set track($net) $y; set y [expr {$y + 2.0}]}
set track(vss) [expr {$y + 1.0}]
set band       [expr {$track(vss) + 1.0}]
set base       [expr {$band + 2.6 + $unit / 2 + $pitch}]

# ------------------------------------------------------------------------------
# Array assignment
# ------------------------------------------------------------------------------
# Eight columns on each side of the centre, each between two TopMetal2 lines:
# a CH1 net and a CR1 net. Every site has its point image holding the same net,
# so each net's centroid is the array centre.

set lines  {i1p cra q1p crb i1n crc q1n crd i1p}
set half   [expr {$history_units / 2}]
set share  [expr {$rotating_units / 2}]
set rows   [expr {max($half - $half / 2 + $share / 2, $half / 2 + $share - $share / 2)}]

for {set column 0} {$column < $columns / 2} {incr column} {
    set odd      [expr {$column % 2}]
    set ch       [lindex $lines [expr {$column + $odd}]]
    set cr       [lindex $lines [expr {$column + 1 - $odd}]]
    set rotating [expr {$odd ? $share - $share / 2 : $share / 2}]
    set count    [expr {($odd ? $half / 2 : $half - $half / 2) + $rotating}]
    for {set index 0} {$index < $rows} {incr index} {
        set phase [expr {$index + $column}]
        if {$index >= $count} {
            set net vss
        } elseif {($phase + 1) * $rotating / $count > $phase * $rotating / $count} {
            set net $cr
        } else {
            set net $ch
        }
        set site($column,$index) $net
        set site([expr {$columns - 1 - $column}],[expr {$rows - 1 - $index}]) $net
    }
}
for {set gap 0} {$gap <= $columns} {incr gap} {
    set line($gap) [lindex $lines [expr {min($gap, $columns - $gap)}]]
}

# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------

set left    [expr {-$pitch - $unit / 2 - 2.6}]
set right   [expr {$columns * $pitch + $unit / 2 + 2.6}]
set top     [expr {$base + $rows * $pitch + $unit / 2 + 2.6}]
set summit  [expr {$base + ($rows - 1) * $pitch + 1.0}]

for {set column -1} {$column <= $columns} {incr column} {
    for {set index -1} {$index <= $rows} {incr index} {
        set x [expr {$column * $pitch}]
        set y [expr {$base + $index * $pitch}]
        box values $x $y $x $y
        getcell $capacitor child 0 0

        # ring dummies tie their top plate to the vss band, corners filled to avoid notches
        if {$column < 0 || $column == $columns || $index < 0 || $index == $rows} {
            rect m6 [expr {$column < 0 ? $left : $x - $plate}] [expr {$index < 0 ? $band : $y - $plate}] \
                    [expr {$column == $columns ? $right : $x + $plate}] [expr {$index == $rows ? $top : $y + $plate}]
            continue
        }
        if {$site($column,$index) eq "vss"} {
            set step [expr {$column < $columns / 2 ? $pitch : -$pitch}]
            along m6 $x $plate $y [expr {$y + $step}]
            continue
        }

        # TopMetal2 tab from the unit's own line
        set side [expr {$site($column,$index) eq $line($column) ? -1 : 1}]
        set via  [expr {$x + $side * ($plate - 1.05)}]
        cut via6 $via $y 1.9 1.9
        across m7 [expr {$x + $side * $pitch / 2}] [expr {$via - $side * 0.95}] $y 1.0
    }
}

# vss band, plane and track
across m6 $left $right [expr {$band + 1.0}] 1.0
across m6 $left $right [expr {$top - 1.0}] 1.0
foreach x [list [expr {$left + 1.0}] [expr {$right - 1.0}]] {
    along m6   $x 1.0  $band $top
    along via5 $x 0.31 [expr {$band + 0.7}] [expr {$top - 0.7}]
}
rect m5 [expr {$left - 0.5}] [expr {$track(vss) - 0.5}] [expr {$right + 0.5}] [expr {$top + 0.5}]
across m3 [expr {$left - 0.5}] [expr {$right + 0.5}] $track(vss) 0.5
across m4 [expr {$left - 0.4}] [expr {$right + 0.4}] $track(vss) 0.4
across {via4 via3} [expr {$left + 1.0}] [expr {$right - 1.0}] $track(vss) 0.3

# TopMetal2 lines down to their tracks
for {set gap 0} {$gap <= $columns} {incr gap} {
    set x [expr {($gap - 0.5) * $pitch}]
    along m7 $x 1.0 [expr {$track($line($gap)) - 0.95}] $summit
    drop $x $track($line($gap))
}
foreach net {cra crb crc crd i1p q1p i1n q1n} {across m3 [expr {$left - 0.5}] [expr {$right + 0.5}] $track($net) 0.4}

# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------
# One row: hold switches of the branches, rotation switches of cra and crb, the
# mixer group around the rf hold switch, rotation switches of crc and crd, hold
# switches of the rotating nodes. Terminal nets run left to right.

set branches {i1p q1p i1n q1n}
set devices  {}
foreach net $branches {lappend devices [list hold hold $net vss]}
foreach {group name} {0 a 1 b 0 mixers 2 c 3 d} {
    if {$name eq "mixers"} {
        lappend devices {mixer p1 i1p rf i1p} {mixer p2 q1n rf q1n} {hold hold rf vss} \
                        {mixer p3 i1n rf i1n} {mixer p4 q1p rf q1p}
        continue
    }
    for {set phase 1} {$phase <= 4} {incr phase} {
        set branch [lindex $branches [expr {($group + $phase - 1) % 4}]]
        lappend devices [list rotation r$phase $branch cr$name $branch]
    }
}
foreach name {a b c d} {lappend devices [list hold hold cr$name vss]}

set middle [expr {($columns - 1) * $pitch / 2}]
set centre [expr {([llength $devices] - 1) / 2.0}]
set first  [expr {$middle - $centre * $switch_pitch - 1.5}]
set last   [expr {$middle + $centre * $switch_pitch + 1.5}]

set index 0
foreach device $devices {
    lassign $device kind gate_net
    set nets [lrange $device 2 end]
    set x    [expr {$middle + ($index - $centre) * $switch_pitch}]
    box values $x $row $x $row
    getcell $cell($kind) child 0 0

    # drains and sources up to their tracks
    set count [llength $nets]
    for {set terminal 0} {$terminal < $count} {incr terminal} {
        set net [lindex $nets $terminal]
        set stub [expr {$x + ($terminal - ($count - 1) / 2.0) * $finger_pitch}]
        along m2 $stub 0.1 [expr {$row + $channel($kind)}] [expr {$track($net) + 0.6}]
        cut via2 $stub $track($net) 0.2 0.8
    }

    # gate fingers joined, then down to the gate track
    set pad [expr {$row + $gate($kind)}]
    if {$count > 2} {
        across m2 [expr {$x - $finger_pitch / 2 - 0.1}] [expr {$x + $finger_pitch / 2 + 0.1}] $pad 0.145
        across m1 [expr {$x - $finger_pitch / 2}] [expr {$x + $finger_pitch / 2}] $pad 0.105
    }
    along m2 $x 0.1 $pad [expr {$track($gate_net) - 0.3}]
    cut via2 $x $track($gate_net) 0.2 0.4
    incr index
}

# rf tree: equal paths from the centre tap to the four mixer drains
set level [expr {1.5 * $switch_pitch}]
foreach sign {-1 1} {
    set inner [expr {$middle + $sign * ($switch_pitch - 0.3)}]
    across m3 $inner [expr {$middle + $sign * (2 * $switch_pitch + 0.3)}] $track(rf) 0.5
    cut via3 [expr {$middle + $sign * $level}] $track(rf) 0.2 0.6
}
across m4 [expr {$middle - $level - 0.3}] [expr {$middle + $level + 0.3}] $track(rf) 0.4
set tap [expr {$middle - $finger_pitch / 2}]
cut m3   $tap $track(rf) 0.5 1.0
cut via3 $tap $track(rf) 0.2 0.6

# gate tracks
foreach net {p1 p2 p3 p4 r1 r2 r3 r4 hold} {across m3 [expr {$first - 1.0}] [expr {$last + 1.0}] $track($net) 0.2}

# substrate ring to vss
foreach {layer half} {psd 0.3 psc 0.15 m1 0.25} {
    foreach y [list $tap_low $tap_high] {across $layer [expr {$first - $half}] [expr {$last + $half}] $y $half}
    foreach x [list $first $last] {along $layer $x $half [expr {$tap_low - $half}] [expr {$tap_high + $half}]}
}
set x [expr {$first + 0.3}]
cut via1 $x $tap_high 0.2 0.3
along m2 $x 0.1 [expr {$tap_high - 0.25}] [expr {$track(vss) + 0.6}]
cut via2 $x $track(vss) 0.2 1.0

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

foreach net {p1 p2 p3 p4 r1 r2 r3 r4 hold} {pin $net m3 [expr {$first - 0.5}] $track($net)}
foreach net {i1p i1n q1p q1n vss} {pin $net m3 $left $track($net)}
pin rf m4 $middle $track(rf)

select top cell
gds write $output
quit -noprompt
