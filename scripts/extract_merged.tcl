# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract_merged.tcl
# run in the scratch folder, with CELL and GDS in the environment

crashbackups stop
if {[catch {
    set cell $::env(CELL)
    drc off
    gds read $::env(GDS)
    if {[cellname list exists $cell] eq 0} { error "$cell is not in $::env(GDS)" }
    load $cell
    select top cell
    expand

    # the settings of the sign-off extraction: capacitance only, every coupling kept
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract do aliases
    extract all

    # one device per finger, for the junction check, then the merged netlist from the same extraction
    ext2spice -o unmerged.spice
    ext2spice merge conservative
    ext2spice -o merged.spice
} problem]} {
    puts "Error: $problem"
    quit -noprompt
}
puts "EXTRACTION FINISHED"
quit -noprompt
