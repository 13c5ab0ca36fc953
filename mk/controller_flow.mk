# Controller through the OpenROAD flow, in build/flow

.PHONY: controller-flow

controller-flow:
	bash tools/controller_flow.sh
