# Magic writes no EXTBlock (111/0) over an rppd, and LVS finds no resistor without it. The script writes
# a one-rectangle GDS of that layer and reads it as a read-only cell, whose layers Magic copies out as read.
proc gds_record {type datatype {payload ""}} {
    return [binary format Scc [expr {4 + [string length $payload]}] $type $datatype]$payload
}

proc gds_marker {file cell layer datatype x1 y1 x2 y2} {
    set date [binary format S12 {126 12 25 0 0 0 126 12 25 0 0 0}]
    set points {}
    foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
        lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
    }
    if {[string length $cell] % 2} {append cell "\0"}
    set data [gds_record 0x00 2 [binary format S 600]]
    append data [gds_record 0x01 2 $date] [gds_record 0x02 6 "LIB\0"]
    append data [gds_record 0x03 5 [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A53]]
    append data [gds_record 0x05 2 $date] [gds_record 0x06 6 $cell]
    append data [gds_record 0x08 0] [gds_record 0x0D 2 [binary format S $layer]] [gds_record 0x0E 2 [binary format S $datatype]]
    append data [gds_record 0x10 3 [binary format I10 $points]] [gds_record 0x11 0]
    append data [gds_record 0x07 0] [gds_record 0x04 0]
    set channel [open $file wb]
    puts -nonewline $channel $data
    close $channel
}
