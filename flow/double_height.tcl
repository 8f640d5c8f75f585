# Move each double-height instance to the nearest site of an R0 row with an MX row above it and fix it there, after
# global placement. detailed_placement would snap it to a row of either parity, where its VSS-VDD-VSS rails can meet
# VDD-VSS-VDD, and check_placement does not compare rails. Cells carry VSS at their bottom edge, so R0 rows have VSS at
# the bottom.
proc place_double_height {} {
    set block [ord::get_db_block]
    set rows [$block getRows]
    if {[llength $rows] == 0} {
        error "place_double_height: the block has no rows"
    }
    set height [[[lindex $rows 0] getSite] getHeight]

    # ROW PAIRS
    set pairs {}
    foreach lower $rows {
        set below [$lower getBBox]
        if {[$lower getOrient] ne "R0"} {
            continue
        }
        foreach upper $rows {
            set above [$upper getBBox]
            if {[$upper getOrient] eq "MX" && [$above yMin] == [$below yMax]} {
                set left [expr {max([$below xMin], [$above xMin])}]
                set right [expr {min([$below xMax], [$above xMax])}]
                lappend pairs [list [$below yMin] [$below xMin] $left $right [[$lower getSite] getWidth]]
            }
        }
    }
    set pairs [lsort -integer -index 0 $pairs]

    # SNAP AND FIX
    foreach instance [$block getInsts] {
        set master [$instance getMaster]
        if {[$master getHeight] <= $height} {
            continue
        }
        if {[$master getHeight] != 2 * $height} {
            error "place_double_height: [$instance getName] is [$master getHeight] dbu high, neither one row nor two"
        }
        set box [$instance getBBox]
        set x [$box xMin]
        set y [$box yMin]
        set width [$master getWidth]
        set best {}
        foreach pair $pairs {
            lassign $pair row_y origin left right site
            set first [expr {$origin + int(ceil(double($left - $origin) / $site)) * $site}]
            set last [expr {$origin + int(floor(double($right - $width - $origin) / $site)) * $site}]
            if {$last < $first} {
                continue
            }
            set column [expr {$origin + round(double($x - $origin) / $site) * $site}]
            set column [expr {min(max($column, $first), $last)}]
            set distance [expr {abs($column - $x) + abs($row_y - $y)}]
            # At equal distance the lower row wins.
            if {$best eq "" || $distance < [lindex $best 0]} {
                set best [list $distance $column $row_y]
            }
        }
        if {$best eq ""} {
            error "place_double_height: no R0 row with an MX row above it is wide enough for [$instance getName]"
        }
        $instance setOrient R0
        $instance setLocation [lindex $best 1] [lindex $best 2]
        $instance setPlacementStatus FIRM
        puts "place_double_height: [$instance getName] at [lindex $best 1] [lindex $best 2] dbu, FIRM"
    }
}

# Remove the fixed taps under each double-height cell, which carries its own ties.
proc remove_taps_under_double_height {tap} {
    set block [ord::get_db_block]
    set height [[[lindex [$block getRows] 0] getSite] getHeight]
    set covers {}
    set taps {}
    foreach instance [$block getInsts] {
        set master [$instance getMaster]
        if {[$master getHeight] == 2 * $height} {
            lappend covers $instance
        } elseif {[$master getName] eq $tap && [$instance isFixed]} {
            lappend taps $instance
        }
    }
    foreach instance $taps {
        set box [$instance getBBox]
        foreach cover $covers {
            set over [$cover getBBox]
            if {[$box xMin] < [$over xMax] && [$over xMin] < [$box xMax]
                && [$box yMin] < [$over yMax] && [$over yMin] < [$box yMax]} {
                puts "remove_taps_under_double_height: [$instance getName] under [$cover getName]"
                odb::dbInst_destroy $instance
                break
            }
        }
    }
}
