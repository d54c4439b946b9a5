* devices_included.spice  --  a netlist that holds its cell only through an include
.include "devices_extracted.spice"
.subckt top vdda vss
X1 vdda vss vdda vss 0 0 pair
.ends top
