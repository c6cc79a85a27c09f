* ------------------------------------------------------------------
* design_params.sp   design constants for the decks
* ------------------------------------------------------------------
* Written by python3 -m cestdc.deck_params from cestdc/design.py.
* Change the constant there and run the generator again.

* s, clock period
.param period            = 2e-09
* periods in the full window
.param full              = 64
* pixels on one periphery
.param pixels            = 1024
* windows/s of the power figures
.param rate              = 1e+06
* F, CLKW gate load of one pixel
.param pixel_clock_load  = 3.4e-15
* F, the whole array on CLKW, row wires included
.param array_clock_load  = 2.51254e-11
* F, row wires of VBN and of VBP
.param bias_wire         = 2.16438e-11
