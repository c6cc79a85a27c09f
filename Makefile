# ------------------------------------------------------------------
# Makefile   build, test and sign off cestdc
# ------------------------------------------------------------------

PYTHON   ?= python3
IVERILOG ?= iverilog
BUILD    := build
JOBS     ?= 4
RTL      := rtl/window_ctrl.sv rtl/gray_counter.sv rtl/pixel_logic.sv
HARNESS  := benches/cosim/tdc_harness.sv
PIXELS   := 8 7 6 3
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all cosim layout logic test unit signoff conversion tdc_full crossed boundary_codes rst_release clean

all: cosim layout

# ------------------------------------------------------------------
# Co-simulated logic, one image per pixel count
# ------------------------------------------------------------------

cosim: $(foreach n,$(PIXELS),$(BUILD)/cosim/tdc_harness_$(n).vvp)

$(BUILD)/cosim/tdc_harness_%.vvp: $(RTL) $(HARNESS)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s tdc_harness -P tdc_harness.NPIX=$* -o $@ $(RTL) $(HARNESS)

# ------------------------------------------------------------------
# Drawn fine line (Magic, kit device generators)
# ------------------------------------------------------------------

layout: $(BUILD)/layout/fine_line.gds

# Magic exits 0 after a script error, so an old GDS is removed first and a
# missing one fails the target.
$(BUILD)/layout/fine_line.gds: layout/fine_line.tcl
	@mkdir -p $(@D)
	rm -f $@
	FINE_LINE_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/fine_line.tcl </dev/null
	test -s $@

# ------------------------------------------------------------------
# Logic testbench (Icarus)
# ------------------------------------------------------------------

$(BUILD)/logic/logic_tb.vvp: $(RTL) benches/logic/logic_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s logic_tb -o $@ benches/logic/logic_tb.sv $(RTL)

logic: $(BUILD)/logic/logic_tb.vvp
	vvp -n $< | tee $(BUILD)/logic/logic_tb.log
	grep -qx 'failures = 0' $(BUILD)/logic/logic_tb.log
	grep -qx 'reset_unknown_outputs = 0' $(BUILD)/logic/logic_tb.log

# ------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------

unit: logic
	$(PYTHON) -m pytest -q tests

# Both configurations are judged even when the first fails, and the target
# then fails on either verdict. The whole circuit's verdict comes last, so
# that the tail of a CI log holds its failed items.
signoff: all
	status=0; \
	signoff run signoff/fine_line.toml || status=1; \
	signoff run signoff/cestdc.toml || status=1; \
	exit $$status

test: all unit signoff

# ------------------------------------------------------------------
# One whole-circuit run at tt; results land in
# build/signoff/cestdc.sim.BENCH/spec
# ------------------------------------------------------------------

conversion tdc_full: all
	signoff sim signoff/cestdc.toml $@ --corner tt

clean:
	rm -rf $(BUILD) spec

# ------------------------------------------------------------------
# Block benches at the crossed corners, outside sign-off; results in
# doc/crossed_corners.csv
# ------------------------------------------------------------------

crossed: all
	$(PYTHON) -m cestdc.crossed

# ------------------------------------------------------------------
# Photons around a capture boundary at every corner, outside sign-off
# (about an hour of one core a corner); results in doc/boundary_codes.csv
# ------------------------------------------------------------------

BOUNDARY_CORNERS := tt ss_hot ss_cold ff_cold ff_hot

boundary_codes: all
	$(PYTHON) -m cestdc.sweep sweeps/boundary_codes.toml --bench boundary_codes \
	    $(foreach c,$(BOUNDARY_CORNERS),--corner $(c)) --jobs $(JOBS) \
	    --result doc/boundary_codes.csv --out $(BUILD)/boundary_codes \
	    --generator "python3 -m cestdc.sweep (make boundary_codes)"

# ------------------------------------------------------------------
# DLL lock with the reset release stepped through one clock period,
# at the two corners where a false first edge was most likely
# ------------------------------------------------------------------
# The second corner runs even when the first prints a miss, because
# dll_current reads as missed away from tt, where its row does not apply.

rst_release: all
	-signoff sim signoff/cestdc.toml dll_lock -j $(JOBS) --out $(BUILD)/rst_release/ff_cold --corner ff_cold --at release=10.5n,11n,11.5n,12n
	-signoff sim signoff/cestdc.toml dll_lock -j $(JOBS) --out $(BUILD)/rst_release/ss_hot --corner ss_hot --at release=10.5n,11n,11.5n,12n
