# Finger-by-finger extraction of a drawn divider

# Read the cell from its GDS, as sign-off does, and extract a flattened copy of it.
# The netlist keeps every finger and every wiring capacitor; layout/merge_fingers.py
# joins the fingers afterwards, because Magic's own merge puts each node's whole
# junction area on one device.
set name $env(CELL)
set folder $env(FOLDER)

if {[catch {
    drc off
    cd $folder
    gds read $name.gds
    if {[cellname list exists $name] eq 0} { error "$name is not in $name.gds" }
    load $name
    select top cell
    expand
    flatten ${name}_flat
    load ${name}_flat
    select top cell
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $name.fingers.spice
} message]} {
    puts "Error: $message"
}
quit -noprompt
