* ------------------------------------------------------------------
* fine_line.sp   lead-in, sixteen line cells and the two dummies
* ------------------------------------------------------------------
* One row of identical line cells. The lead-in is the same cell at the head
* of the row, so the REF tap (lead-in) and the FB tap (stage 16) see the
* same load, and the end dummy gives stage 16 the load of a next stage. The
* left dummy only gives the lead-in the neighbours every other cell has.
* The lead-in's and the dummies' latches are held transparent (STROBE low).

.subckt fine_line IN REF FB Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16
+ STROBE VBN VBP VDD VSS

* left dummy, input held low
XDUML   VSS XL  TL  QL  VSS    VBN VBP VDD VSS line_cell

* lead-in, launched by IN
XLEAD   IN  X0  REF Q0  VSS    VBN VBP VDD VSS line_cell

* stages
XCELL1  X0  X1  T1  Q1  STROBE VBN VBP VDD VSS line_cell
XCELL2  X1  X2  T2  Q2  STROBE VBN VBP VDD VSS line_cell
XCELL3  X2  X3  T3  Q3  STROBE VBN VBP VDD VSS line_cell
XCELL4  X3  X4  T4  Q4  STROBE VBN VBP VDD VSS line_cell
XCELL5  X4  X5  T5  Q5  STROBE VBN VBP VDD VSS line_cell
XCELL6  X5  X6  T6  Q6  STROBE VBN VBP VDD VSS line_cell
XCELL7  X6  X7  T7  Q7  STROBE VBN VBP VDD VSS line_cell
XCELL8  X7  X8  T8  Q8  STROBE VBN VBP VDD VSS line_cell
XCELL9  X8  X9  T9  Q9  STROBE VBN VBP VDD VSS line_cell
XCELL10 X9  X10 T10 Q10 STROBE VBN VBP VDD VSS line_cell
XCELL11 X10 X11 T11 Q11 STROBE VBN VBP VDD VSS line_cell
XCELL12 X11 X12 T12 Q12 STROBE VBN VBP VDD VSS line_cell
XCELL13 X12 X13 T13 Q13 STROBE VBN VBP VDD VSS line_cell
XCELL14 X13 X14 T14 Q14 STROBE VBN VBP VDD VSS line_cell
XCELL15 X14 X15 T15 Q15 STROBE VBN VBP VDD VSS line_cell
XCELL16 X15 X16 FB  Q16 STROBE VBN VBP VDD VSS line_cell

* end dummy, the load of a next stage on X16
XDUMR   X16 XR  TR  QR  VSS    VBN VBP VDD VSS line_cell
.ends fine_line
