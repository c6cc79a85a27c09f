* ------------------------------------------------------------------
* lead_in.sp   starved lead-in cell, latch held in precharge
* ------------------------------------------------------------------

.subckt lead_in IN OUT TAP VBN VBP VDD VSS
XCELL  IN OUT TAP Q VSS VBN VBP VDD VSS line_cell
.ends lead_in
