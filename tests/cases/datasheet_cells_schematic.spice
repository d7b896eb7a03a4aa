* ------------------------------------------------------------------
* datasheet_cells_schematic.spice
* Cells of a run with the schematic core
* ------------------------------------------------------------------
* The cells of bench ac
* tia_core
.subckt tia_fc vdda vssa inp inn ap an
.ends
.subckt tia_core vdda vssa inp inn outp outn
xfc vdda vssa inp inn ap an tia_fc
.ends
