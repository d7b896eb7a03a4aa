* datasheet case: deck that uses the core sign-off supplies
* ------------------------------------------------------------------
* datasheet_deck_core.sp
* Bench deck instantiating tia_core
* ------------------------------------------------------------------

.include cells.spice
xcore vdda 0 inp inn outp outn tia_core
.end
