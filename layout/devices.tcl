# gb_core device cells

# Each line of the list is "cell generator {parameters} extract"; the cell is drawn by
# the kit's generator with its defaults merged under the parameters.
set list_file $::env(GB_DEVICE_LIST)
set out_dir $::env(GB_DEVICE_DIR)

# draw and write each cell as GDS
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

    # extract a bent resistor, whose length the script checks; this must come before
    # the GDS is written, after which Magic extracts no device from the cell
    if {[lindex $line 3] eq "extract"} {
        extract all
        ext2spice lvs
        ext2spice -o $out_dir/$cell.spice
    }
    gds write $out_dir/$cell.gds
    puts "drew $cell"
}
close $handle
quit -noprompt
