# Run by netgen in the LVS folder: the extracted layout against the kit's cell netlists and the
# routed netlist with its supply pins.
set layout [readnet spice therm_ctrl.spice]
set schematic [readnet spice $::env(LVS_CELLS)]
readnet verilog $::env(LVS_NETLIST) $schematic
lvs "$layout therm_ctrl" "$schematic therm_ctrl" $::env(LVS_SETUP) comparison.out -json
puts "comparison finished"
quit
