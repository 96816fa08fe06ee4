FLOW_SOURCES := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = clkgen
export DESIGN_NICKNAME = clkgen
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FLOW_SOURCES)/../verilog/clkgen.sv
export SDC_FILE      = $(FLOW_SOURCES)/clkgen.sdc

# slow cold at the low supply, fast hot at the high one
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

# a few cells: a fixed die wide enough for the power grid
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 10 10 50 50
export PLACE_DENSITY = 0.3
