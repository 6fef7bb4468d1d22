# ----------------------------------------------------------------------
# flow.mk   sequencer place and route with the kit's OpenROAD flow
# ----------------------------------------------------------------------

FLOW_BUILD := build/flow

.PHONY: flow flow-clean

flow:
	bash flow/run.sh

flow-clean:
	rm -rf $(FLOW_BUILD)
