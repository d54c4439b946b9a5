* devices_include_missing.spice  --  a netlist whose include names no file
.include "devices_nowhere.spice"
.subckt top vdda vss
.ends top
