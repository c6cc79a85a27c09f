* ------------------------------------------------------------------
* line_cell.sp   stage, sense latch and tap of the fine line
* ------------------------------------------------------------------

.subckt line_cell IN OUT TAP Q STROBE VBN VBP VDD VSS
XSTAGE  IN  OUT VBN    VBP VDD VSS line_stage
XLATCH  OUT STROBE Q   VDD VSS sense_latch
XTAP    OUT TAP VDD    VSS tap_buffer

* wire estimate of the stage node (stage to stage, latch and tap stubs)
CWOUT   OUT VSS 0.8f
.ends line_cell
