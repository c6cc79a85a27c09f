# ------------------------------------------------------------------
# design.py   design constants shared by benches and model
# ------------------------------------------------------------------

PERIOD  = 2e-9       # s, 500 MHz bench clock
STAGES  = 16
LSB     = PERIOD / STAGES
SHORT   = 8          # coarse counts with TEST high
FULL    = 64
ROWS    = 32
COLUMNS = 32
PIXELS  = ROWS * COLUMNS   # one periphery serves the whole array

# Latency from the SPAD trigger to the code's zero, against edge 0 at the
# pixel's CLKW input. One value for every corner and bench, in the middle of
# what boundary_offset finds: -191.0 ps (ss_cold) to -169.7 ps (ff_hot).
T_LAT   = -180e-12   # s

# Conversion rate of the power figure
RATE    = 1e6        # conversions/s

# ------------------------------------------------------------------
# Array clock load
# ------------------------------------------------------------------
# CLKW gate load of one pixel, at or above what clock_load measures at
# every corner: 3.36 fF at ff_hot with DONE held, 2.98 fF at ss_cold
PIXEL_CLOCK_LOAD = 3.4e-15      # F

# Row wires. The pixels are taken as square and no narrower than the drawn
# fine line (110.7 um, README.md, 1 Block diagram). Each row has its own
# CLKW wire across 32 pixels, fed from a spine along the 32 rows, on Metal3
# at 0.183 fF/um, the Metal3 figure of the OpenROAD flow scripts' ihp-sg13g2
# platform (setRC.tcl, set_layer_rc). The wire's resistance is not modelled.
PITCH         = 112e-6          # m
WIRE_PER_UM   = 0.183e-15       # F/um
CLOCK_WIRE    = (ROWS * COLUMNS + ROWS) * PITCH * 1e6 * WIRE_PER_UM   # F

ARRAY_CLOCK_LOAD = PIXELS * PIXEL_CLOCK_LOAD + CLOCK_WIRE             # F

# VBN and VBP run beside CLKW, so each carries the same wire
BIAS_WIRE     = CLOCK_WIRE      # F


def clock_load_beside(pixels):
    """CLKW load of the array less `pixels` pixels that a bench simulates as transistors."""
    if not 0 <= pixels <= PIXELS:
        raise ValueError(f"{pixels} pixels do not fit an array of {PIXELS}")
    return ARRAY_CLOCK_LOAD - pixels * PIXEL_CLOCK_LOAD
