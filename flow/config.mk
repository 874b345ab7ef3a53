export DESIGN_NAME = calsar
export DESIGN_NICKNAME = calsar
export PLATFORM = sky130hd

KAZRC_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(KAZRC_ROOT)/rtl/calsar.sv
export SDC_FILE = $(KAZRC_ROOT)/flow/calsar.sdc

# TIMING CORNERS
# Repair at both ends. ss at -40 C is slower than ss at 100 C at this supply, and both
# Liberty supplies lie outside the IP's 1.71 to 1.89 V.
SC_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# A fixed die: the stock grid's met4 and met5 straps are 27 um apart, so each direction gets one.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.5
