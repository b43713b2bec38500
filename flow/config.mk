export DESIGN_NAME = lulad_seq
export DESIGN_NICKNAME = lulad_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(LULAD_ROOT)/rtl/lulad_seq.sv
export SDC_FILE = $(LULAD_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# abc is run by the flow after dfflibmap, and fsm recoding is off to keep the
# two-bit phase, every code of which is legal
export SYNTH_ARGS = -noabc -nofsm

# slow and fast corners
# The flow repairs both. The fast library is the kit's fastest, below the
# project's ff corner in temperature, so hold is repaired with room to spare.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The die is two met5 strap pitches wide so that the stock grid reaches it.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5

# conb_1 next to some cells breaks npc.2, so every legalisation keeps a site
# free on either side of each cell
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
