# ------------------------------------------------------------------------------
# extblock.tcl  EXTBlock marker cell written as GDS
# ------------------------------------------------------------------------------

# Magic writes rppd without EXTBlock (111/0), so each resistor gets a small
# GDS cell that carries only that layer, read back after gds readonly true.

proc gds_record {channel type payload} {
    puts -nonewline $channel [binary format SS [expr {4 + [string length $payload]}] $type]
    puts -nonewline $channel $payload
}

proc gds_string {text} {
    if {[string length $text] % 2} {append text "\0"}
    return $text
}

# one rectangle on 111/0, corners in um
proc extblock_gds {path cell x1 y1 x2 y2} {
    set channel [open $path wb]
    set date [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
    gds_record $channel 0x0002 [binary format S 600]
    gds_record $channel 0x0102 $date
    gds_record $channel 0x0206 [gds_string $cell]
    gds_record $channel 0x0305 [binary format H32 3E4189374BC6A7EF3944B82FA09B5A51]
    gds_record $channel 0x0502 $date
    gds_record $channel 0x0606 [gds_string $cell]
    gds_record $channel 0x0800 ""
    gds_record $channel 0x0D02 [binary format S 111]
    gds_record $channel 0x0E02 [binary format S 0]
    set points {}
    foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
        lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
    }
    gds_record $channel 0x1003 [binary format I* $points]
    gds_record $channel 0x1100 ""
    gds_record $channel 0x0700 ""
    gds_record $channel 0x0400 ""
    close $channel
}
