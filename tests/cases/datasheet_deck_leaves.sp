* datasheet case: deck that wires the core's leaf cells itself
* ------------------------------------------------------------------
* datasheet_deck_leaves.sp
* Bench deck with its own class-AB stage
* ------------------------------------------------------------------

.include cells.spice
.subckt tia_classab vdda vssa a out
.ends
xab vdda 0 a out tia_classab
.end
