# OpenROAD-flow-scripts design configuration of chop_ctrl on the stock ihp-sg13g2 platform;
# every setting not made here is the platform's own.
export DESIGN_NAME = chop_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(abspath $(dir $(DESIGN_CONFIG))../rtl/chop_ctrl.sv)
export SDC_FILE      = $(abspath $(dir $(DESIGN_CONFIG))chop_ctrl.sdc)

# The RTL is SystemVerilog, read with slang as by the co-simulation's synthesis
export SYNTH_HDL_FRONTEND = slang

# 25 cells, 539 um2 after synthesis. The platform's power grid needs a core wider than its
# TopMetal1 stripe offset and straps (13.6 + 40 um; PDN-0185 at 20 %, a 51 um core), so 10 %,
# a core about 73 um square
export CORE_UTILIZATION = 10

# The platform's metal fill after routing, as in the platform's own example design
export USE_FILL = 1
