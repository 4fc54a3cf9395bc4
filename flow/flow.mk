FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

.PHONY: flow

# the sequencer through the kit's stock OpenROAD flow; prints the flow rows' figures
flow:
	@flow/run.sh
