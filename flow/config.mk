# ------------------------------------------------------------------------------
# config.mk   ORFS design configuration of bhiclk_ctrl
# ------------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = bhiclk_ctrl
export PLATFORM           = sky130hd
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SDC_FILE           = $(FLOW_DIR)/bhiclk_ctrl.sdc

# The platform's full-adder map builds ripple carries, 1 ns a bit at the slow
# corner. Without it the adders come from the Kogge-Stone carry map. ABC maps
# for the half reference period, the shortest budget of the ref domain. The
# div4 logic is two gates deep and needs no mapping target, and mapping the
# whole design for the div4 period grew it to 12,500 cells.
export ADDER_MAP_FILE         :=
export ABC_CLOCK_PERIOD_IN_PS  = 10000

# The majority, three-input XOR and non-inverting mux cells fall in 0.8 to
# 1.1 ns at the slow corner, about half the div4 period, so the modulator's
# full adders and the hold muxes are built from two-input and inverting
# cells.
export DONT_USE_CELLS += sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__maj3_2 sky130_fd_sc_hd__maj3_4 \
                         sky130_fd_sc_hd__xor3_1 sky130_fd_sc_hd__xor3_2 sky130_fd_sc_hd__xor3_4 \
                         sky130_fd_sc_hd__xnor3_1 sky130_fd_sc_hd__xnor3_2 sky130_fd_sc_hd__xnor3_4 \
                         sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__mux2_2 sky130_fd_sc_hd__mux2_4 \
                         sky130_fd_sc_hd__mux2_8

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# Slow is ss, 1.60 V, -40 C and fast is ff, 1.95 V, -40 C. Both lie outside
# the 1.71 to 1.89 V supply range. No Liberty of the kit goes above 100 C.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
# At 40 % utilization and a density of 0.60 detailed routing left 7,000
# met1 shorts after two passes, from pin access. The padding and the lower
# density leave room for it. Below 35 % and 0.50 the first pass still ended
# with about 2,000 violations, mostly on met1, and the div4 wires grew, so
# the smaller die is kept.
export CORE_UTILIZATION                   = 35
export CORE_ASPECT_RATIO                  = 1
export CORE_MARGIN                        = 4
export PLACE_DENSITY                      = 0.50
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export FASTROUTE_TCL                      = $(FLOW_DIR)/fastroute.tcl
export IO_CONSTRAINTS                     = $(FLOW_DIR)/io_constraints.tcl

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05
export SKIP_LAST_GASP     = 1

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------
export PRE_FINAL_REPORT_TCL  = $(FLOW_DIR)/power_activity.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
