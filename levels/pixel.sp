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
+       DONE VBN_LINE VBP_LINE VDDA VSS fine_line

* The decision takes HIT through an arm gate starved from the line's biases,
* so the boundary offset is the plain gate delays plus that locked delay less
* the lead-in's. The held STROBE is the DONE flag.
XGATE   HIT WIN CLKW CLR EN DONE VBN_LINE VBP_LINE VDDA VSS strobe_gate

* ------------------------------------------------------------------
* Bias feed of the line
* ------------------------------------------------------------------
* Each starving transition couples charge onto the line's bias gates. The
* 1.1 Mohm feeds (about 160 ns with the line's gates and the capacitor) keep
* that charge on the pixel's own nodes while the line converts, so a burst
* of conversions reaches the array biases only low-pass filtered.
XRBN    VBN      VBN_LINE VSS  rhigh w=0.5u l=370u
XRBP    VBP      VBP_LINE VSS  rhigh w=0.5u l=370u

* The running replica carries none of that kick: its leg diodes return each
* launch's charge within about 3 ns and it runs on its legs' mean, which the
* servos copy. The pixel's held kick (+2.4 and -2.3 mV at tt with 18 fF)
* made its line 2 to 3% fast, so 1 pF holds the kick to a fraction of a
* millivolt. The two kicks have opposite signs, so it is placed across the
* nodes, where it counts about twice. About 1 nF across the array behind the
* feeds, it sets the servos' Miller capacitors (array_bias.sp).
XCB     VBN_LINE VBP_LINE cap_cmim w=26u l=26u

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
