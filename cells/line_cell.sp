* ------------------------------------------------------------------
* line_cell.sp   stage, sense latch and tap of the fine line
* ------------------------------------------------------------------

* The stage node carries no wire estimate here, because every bench that
* holds fine_line simulates its extracted layout (about 1.9 fF of wiring on
* a stage node). Junction areas in the three blocks are the drawn ones.

.subckt line_cell IN OUT TAP Q STROBE VBN VBP VDD VSS
XSTAGE  IN  OUT VBN    VBP VDD VSS line_stage
XLATCH  OUT STROBE Q   VDD VSS sense_latch
XTAP    OUT TAP VDD    VSS tap_buffer
.ends line_cell
