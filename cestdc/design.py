# ------------------------------------------------------------------
# design.py   design constants shared by benches and model
# ------------------------------------------------------------------

PERIOD  = 2e-9       # s, 500 MHz bench clock
STAGES  = 16
LSB     = PERIOD / STAGES
SHORT   = 8          # coarse counts with TEST high
FULL    = 64
PIXELS  = 1024       # one periphery serves 32 x 32 pixels

# Latency from the SPAD trigger to the code's zero, against edge 0 at the
# pixel's CLKW input. One value for every corner and bench. The twelve
# conversion starts put the zero at -197.5 ps at tt, ss_hot and ff_hot.
T_LAT   = -200e-12   # s

# Conversion rate of the power figure
RATE    = 1e6        # conversions/s
