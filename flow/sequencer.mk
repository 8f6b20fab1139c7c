# The sequencer's make targets (included by the project's Makefile).
#   make seq-sim     Icarus: the self-checking bench around the model and the reset test (failures, reset_unknowns)
#   make seq-flow    the stock OpenROAD flow, slow and fast corners, 5 % derate (setup and hold slack, route violations)
#   make seq-gates   the routed gate netlist as SPICE on the kit's cells for the standby bench (spice/sequencer_gates.spice)
SEQ_FLOW ?= build/seq/flow
.PHONY: seq-sim seq-flow seq-gates
seq-sim:
	$(PYTHON) tools/sequencer_sim.py
seq-flow:
	SEQ_FLOW_WORK=$(SEQ_FLOW) openroad -no_init -no_splash -exit tools/sequencer_flow.tcl
seq-gates: seq-flow
	$(PYTHON) tools/gates2spice.py $(SEQ_FLOW)/results/sky130hd/sequencer/base/6_final.v spice/sequencer_gates.spice \
	  --source "6_final.v (make seq-gates)"
