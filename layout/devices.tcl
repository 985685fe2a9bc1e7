# gb_core device cells
# Draws each device listed in $env(GB_DEVICE_LIST) (one "cell generator {parameters}" a line)
# with the kit's Magic generator and writes it as GDS into $env(GB_DEVICE_DIR).

set list_file $::env(GB_DEVICE_LIST)
set out_dir $::env(GB_DEVICE_DIR)

# draw and write each cell
set handle [open $list_file r]
foreach line [split [read $handle] "\n"] {
    if {[string trim $line] eq ""} { continue }
    set cell [lindex $line 0]
    set generator [lindex $line 1]
    set parameters [lindex $line 2]
    load $cell -silent
    box values 0 0 0 0
    set merged [dict merge [sky130::${generator}_defaults] $parameters]
    sky130::${generator}_draw $merged
    gds write $out_dir/$cell.gds
    puts "drew $cell"
}
close $handle
quit -noprompt
