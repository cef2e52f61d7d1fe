export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(DURVEK_ROOT)/rtl/sequencer.sv

# the clock gate as the kit's integrated cell rather than a latch and an and gate
export VERILOG_DEFINES = -D SKY130_CLOCK_GATE
export SDC_FILE = $(DURVEK_ROOT)/flow/constraint.sdc

# the flow unsets SDC_FILE before POST_CTS_TCL runs
export DURVEK_SDC = $(SDC_FILE)

# timing repair at both ends of the supply and temperature range
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.15

# small clock buffers and no root buffer ladder, because in standby the clock still reaches the gate
export CTS_ARGS = -buf_list "sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2" -root_buf sky130_fd_sc_hd__clkbuf_2 -repair_clock_nets

# repair runs after the tree, once the SDC is read again with a propagated clock
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DURVEK_ROOT)/flow/post_cts.tcl

# a die of about 60 cells still has to span two met4 and met5 power stripes
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5 5 75 75
export PLACE_DENSITY = 0.5

# the detailed router shuffles its nets only for an OR_K above 0, so the seed has no effect while OR_K stays 0
export OR_SEED = 1
export OR_K = 0

# no port buffers: the block sits beside the analog part, and their leakage counts in standby
export DONT_BUFFER_PORTS = 1
