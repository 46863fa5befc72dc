# saver_seq on the stock ORFS flow, sky130hd. Run through scripts/flow_seq.sh, which sets
# SEQ_NETLIST and WORK_HOME.
export DESIGN_NAME     = saver_seq
export DESIGN_NICKNAME = saver_seq
export PLATFORM        = sky130hd

SEQ_FLOW_DIR := $(dir $(DESIGN_CONFIG))
ifeq ($(SEQ_NETLIST),)
$(error SEQ_NETLIST is not set; run scripts/flow_seq.sh)
endif

# The flow places the netlist of scripts/synth_seq.tcl rather than resynthesising the RTL,
# so that the layout holds the same and2b_1 clock gate and drive-1 cells that the
# transistor-level benches simulate.
export SYNTH_NETLIST_FILES = $(SEQ_NETLIST)
export VERILOG_FILES       = $(SEQ_NETLIST)
export SDC_FILE            = $(SEQ_FLOW_DIR)constraint.sdc

# Slow and fast corners, both outside the macro's ss_cold and ff_hot
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Drive strength 1 only, as in synthesis, for the power-down leakage budget. The
# resizer and the tree builder would otherwise pick larger buffers.
export DONT_USE_CELLS += sky130_fd_sc_hd__*_2 sky130_fd_sc_hd__*_4 sky130_fd_sc_hd__*_6 \
    sky130_fd_sc_hd__*_8 sky130_fd_sc_hd__*_12 sky130_fd_sc_hd__*_16 \
    sky130_fd_sc_hd__*lpflow* sky130_fd_sc_hd__*probe* sky130_fd_sc_hd__*dlclkp* \
    sky130_fd_sc_hd__*clkinv* sky130_fd_sc_hd__*sparecell*

# No cell with a channel longer than 0.15 um. The delay cells (dlygate4sd2, dlygate4sd3,
# clkdlybuf4s*) carry long hvt PMOS whose ss model leaks 1.7 uA a device at 85 C and 1.98 V,
# against the macro's 1 uA in power-down, so hold is repaired with plain buffers instead.
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate* sky130_fd_sc_hd__clkdlybuf* \
    sky130_fd_sc_hd__sdfr*
export CTS_BUF_LIST    = sky130_fd_sc_hd__clkbuf_1

# Floorplan and margins. Hold is repaired to 0.2 ns because the flow times both corners
# in one session, where sign-off takes one at a time.
export CORE_UTILIZATION  = 35
export PLACE_DENSITY     = 0.60
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.1
