# Run by magic in the LVS folder. Coupling capacitance is left out, since LVS needs only the
# connectivity and the coupling pass alone took over ten minutes on this layout.
crashbackups stop
if {[catch {
    drc off
    gds readonly true
    gds read $::env(LVS_GDS)
    if {[cellname list exists therm_ctrl] eq "0"} {
        error "the GDS holds no cell therm_ctrl"
    }
    load therm_ctrl
    select top cell
    extract do local
    extract no all
    extract all
    ext2spice lvs
    ext2spice -o therm_ctrl.spice
} problem]} {
    puts "extraction failed: $problem"
} else {
    puts "extraction finished"
}
quit -noprompt
