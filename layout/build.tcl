# Layout build

# Draw the cell from a clean start, then write its GDS
set status [catch {
    set cell $env(LAYOUT_CELL)
    set gds_path $env(LAYOUT_GDS)
    file delete -force $gds_path
    source layout/draw.tcl
    source $env(LAYOUT_SIZES)
    source layout/$cell.tcl
    select top cell
    box values 0 0 0 0
    gds write $gds_path
    if {![file exists $gds_path]} {
        error "$gds_path was not written"
    }
} message options]

# Remove the generated device cells on every exit
if {[info exists scratch]} {
    file delete -force $scratch
}

# Fail on any script error
if {$status} {
    puts stderr "layout: $message"
    puts stderr [dict get $options -errorinfo]
    exit 1
}
puts "layout: wrote $gds_path"
exit 0
