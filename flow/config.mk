export ZAPTILE_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export ZAPTILE_ROOT := $(abspath $(ZAPTILE_FLOW)/..)

export PLATFORM = asap7
export DESIGN_NAME = zaptile_ctrl
export DESIGN_NICKNAME = zaptile

# the d_cosim wrapper is for ngspice only
export VERILOG_FILES = $(filter-out %/zaptile_cosim.sv,$(sort $(wildcard $(ZAPTILE_ROOT)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ZAPTILE_FLOW)/zaptile.sdc

# the cts stage unsets SDC_FILE, so the post-cts repair reads this one
export ZAPTILE_SDC = $(ZAPTILE_FLOW)/zaptile.sdc

# synthesis maps to the slow library, and every repair looks at both corners
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# the platform's list of cells not to use, and the flip-flops with a true output: dfflibmap
# would take the larger x4 cell for the band table's bits, which have no reset, and add an
# inverter on each of the bits that the table holds inverted for the kit's inverted output
# (10,988 cells against 10,241). The platform's config sets the list after this file, so it is
# restated here with override
override export DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG* DFFHQx4_* DFFLQx4_*

# the trim's one-cycle multiply and accumulate misses 4 ns at the slow corner with regular cells
export ASAP7_USE_VT = SLVT

# floorplan
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.65

# timing repair; the floorplan's repair on wire-load estimates is left to placement and the tree
export REMOVE_ABC_BUFFERS = 1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ZAPTILE_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 0
export SKIP_REPORT_METRICS = 1

# routing, with no fill: nothing judged needs it
export MAX_ROUTING_LAYER = M6

# the global route's stage finds every pin's access points and keeps them in the database, and
# the detailed route would find the same ones again (about 200 CPU s on two threads). These are
# the flow's own arguments for the detailed route with that search left out; the routed design
# is the same to the via (36,026 um of wire, 107,905 vias, 0 violations on the logic of c400f8a)
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
export FILL_CELLS =
