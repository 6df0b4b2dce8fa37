# OpenROAD-flow-scripts design configuration of chop_ctrl on the stock ihp-sg13g2 platform;
# every setting not made here is the platform's own.
export DESIGN_NAME = chop_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(abspath $(dir $(DESIGN_CONFIG))../rtl/chop_ctrl.sv)
export SDC_FILE      = $(abspath $(dir $(DESIGN_CONFIG))chop_ctrl.sdc)

# The RTL is SystemVerilog, read with slang as by the co-simulation's synthesis
export SYNTH_HDL_FRONTEND = slang

# 25 cells, 539 um2 after synthesis, in a 60.48 um square core of 16 rows of 126 sites (15 %
# utilisation). The KLayout deck's global density rules take Activ, Metal1 and Metal2 to Metal5
# over the whole layout (35 % at least), and Activ and Metal1 come only from the cells and the
# decap fillers of the rows, so the die is the core and a 0.96 um margin (93.9 % of it core):
# Activ 41.2 % and Metal1 44.2 % of the core, 39.2 % and 42.2 % of the die (signoff sim flow,
# tt). The rows snap to multiples of the 3.78 um row height from the origin, so the die starts
# 0.96 um below the first row.
export DIE_AREA  = 0 2.82 62.4 65.22
export CORE_AREA = 0.96 3.78 61.44 64.26

# The platform's grid without its core ring, which needs a 17.5 um margin (flow/pdn.tcl)
export PDN_TCL = $(abspath $(dir $(DESIGN_CONFIG))pdn.tcl)

# The platform's metal fill after routing, as in the platform's own example design
export USE_FILL = 1
# with the fill rules of flow/fill.json: the platform's, with a 1 x 2 um Metal1 to Metal5 shape
# after the 2 x 5 um one, 1.0 um between fills and 0.6 um to other metal (the kit's fill rules:
# 1 to 5 um wide, 0.42 um apart and from metal), and a 5 x 5 um TopMetal shape after the 5 x 10 um
# one (the kit's least TopMetal fill width). The platform's shapes left Metal2 and Metal3 at
# 34.7 % and 35.4 % of the routed core of the former 108 um die (signoff sim flow, tt); these give
# Metal2 to Metal5 36.1 to 47.8 % and TopMetal1 and TopMetal2 30.2 % of this die. The platform
# sets FILL_CONFIG unconditionally after this file is read, hence override.
override export FILL_CONFIG = $(abspath $(dir $(DESIGN_CONFIG))fill.json)
