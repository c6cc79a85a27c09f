* ------------------------------------------------------------------
* pixel.sp   analog part of one TDC pixel
* ------------------------------------------------------------------

.subckt pixel SPAD VQ CLKW WIN CLR VBN VBP EN DONE
+ Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 VDDA VSS

* ------------------------------------------------------------------
* Front end and line
* ------------------------------------------------------------------
XFRONT  SPAD VQ HIT VDDA VSS spad_frontend
XLINE   HIT TAP0 TAP16 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16
+       DONE VBN VBP VDDA VSS fine_line
* The decision takes HIT itself, one lead-in delay ahead of the line zero, so
* the boundary offset is the gate delays less one locked stage delay. The held
* STROBE is the DONE flag.
XGATE   HIT WIN CLKW CLR EN DONE VDDA VSS strobe_gate

* ------------------------------------------------------------------
* Loads (estimates until the pixel is drawn)
* ------------------------------------------------------------------
* both taps see the same load as the DLL's REF and FB taps (one PFD clock input)
CWTAP0  TAP0  VSS 2f
CWTAP16 TAP16 VSS 2f
* capture register clocks (six flip-flops) and wire
CWEN    EN    VSS 8f
CWDONE  DONE  VSS 2f
CWQ1    Q1    VSS 1f
CWQ2    Q2    VSS 1f
CWQ3    Q3    VSS 1f
CWQ4    Q4    VSS 1f
CWQ5    Q5    VSS 1f
CWQ6    Q6    VSS 1f
CWQ7    Q7    VSS 1f
CWQ8    Q8    VSS 1f
CWQ9    Q9    VSS 1f
CWQ10   Q10   VSS 1f
CWQ11   Q11   VSS 1f
CWQ12   Q12   VSS 1f
CWQ13   Q13   VSS 1f
CWQ14   Q14   VSS 1f
CWQ15   Q15   VSS 1f
CWQ16   Q16   VSS 1f

.ends pixel
