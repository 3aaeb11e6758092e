export DESIGN_NAME = mode_decoder
export DESIGN_NICKNAME = mode_decoder
export PLATFORM = ihp-sg13g2

DECODER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
DECODER_ROOT := $(abspath $(DECODER_FLOW)/../..)
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# SOURCES
export VERILOG_FILES = $(DECODER_ROOT)/rtl/mode_decoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DECODER_FLOW)/constraint.sdc

# CORNERS
# The kit's own Liberty is used at every step rather than the platform's older copy.
export TYP_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast

# The platform's period lookup misses a virtual clock, so abc gets the period here.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# FLOORPLAN
# The power ring needs a core of at least 100 um, 20 um inside the die.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120

# PORT DRIVERS
# Every port gets a buf_4, so the outputs start from the drivers of the simulation
# netlist. Repair then upsizes the thru_on and ref_on drivers, because their 2.2 pF
# is over the buf_4 limit of 1.2 pF.
export BUFFER_PORTS_ARGS = -buffer_cell sg13g2_buf_4

# REPAIR
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.05

# FILL
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
