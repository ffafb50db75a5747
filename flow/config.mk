# sib_ctrl with sib_regs on asap7 through the kit's flow (flow/run.sh sets WORK_HOME)
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export PLATFORM    = asap7
export DESIGN_NAME = sib_ctrl

# every block of the controller; sib_cosim.sv is the d_cosim wrapper
export VERILOG_FILES      = $(filter-out %/sib_cosim.sv,$(sort $(wildcard $(RTL_DIR)/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/sib_ctrl.sdc

# synthesis at the slow library; repair and timing at both
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# half a reference period: the falling-edge stage after the rising-edge logic
export ABC_CLOCK_PERIOD_IN_PS = 2000

# power grid: the cells' M1 rails (flow/pdn.tcl), then M5 straps of the least width and
# their via stacks (flow/pdn_straps.tcl), drawn to the kit's DRC deck
export PDN_TCL      = $(FLOW_DIR)/pdn.tcl
export POST_PDN_TCL = $(FLOW_DIR)/pdn_straps.tcl

# the kit's cells that carry the deck's markers in their own layout (on their own, each drawn
# once): TIEHIx1 and TIELOx1 (4 LIG.LISD.S.7, 1 V0.S.1), AO211x2 (1 GATE.ACTIVE.S.4) and
# DFFASRHQNx1 (LIG.SDT.S.8, V0.S.1, 2 V1.S.4), the kit's only flop with an asynchronous reset.
# Tie cells stay one per tied pin: with one shared tie-high net (SKIP_REPAIR_TIE_FANOUT) the
# reset synchroniser's first flop has D and SETN on one net, whose SETN -> QN delay Icarus does
# not annotate, so the gate-level cases cannot run
# the platform's list (set after this file, hence override) and AO211x2
override export DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG* AO211x2_ASAP7*

export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.50

# one site of padding beside each cell in detailed placement (two in global placement): the
# router's pin access no longer works through rows of abutting cells
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# the platform's tracks without M2's track on the rails, where the straps' V1-V2 stacks stand
# (flow/pdn_straps.tcl); the platform's file is set after this one, hence override
override export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN  = 20

export OR_SEED = 1
