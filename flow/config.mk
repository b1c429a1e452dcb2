# irota_ctrl on sky130hd
# Run from the run folder: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=IROTA_ROOT/flow/config.mk,
# with IROTA_ROOT set to the project's root (benches/flow.py does both).
export DESIGN_NAME     = irota_ctrl
export DESIGN_NICKNAME = irota_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(IROTA_ROOT)/rtl/irota_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(IROTA_ROOT)/flow/irota_ctrl.sdc

# Synthesis for speed
# Leave adders to ABC rather than the kit's full-adder cells: their ripple chains behind the Gray
# decoder missed the slow corner by 2.4 ns. ABC times at the typical corner, about twice as fast as
# the slow one, so it is given half the period.
export ADDER_MAP_FILE :=
export SWAP_ARITH_OPERATORS = 1
export OPENROAD_HIERARCHICAL = 1
export ABC_CLOCK_PERIOD_IN_PS = 6400

# Corners of the repair steps
# Load both corners: the stock flow has the typical one alone, and would leave setup at the slow
# corner and hold at the fast one unrepaired.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# Steps left out
# The flow's LVS deck fails on this installation (it cannot read a resistor of the cells' CDL), so
# no LVS target is run; the bench stops at the routed, filled and extracted design.
export EQUIVALENCE_CHECK = 0
