* ------------------------------------------------------------------
* datasheet_cells_extracted.spice
* Cells of a run with the extracted core
* ------------------------------------------------------------------
* The cells of bench ac
* tia_core, extracted by Magic
.subckt tia_core vdda vssa inp inn outp outn
R0 inp outn 80k
R1 inn outp 80k
.ends
