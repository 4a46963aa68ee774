# The channel logic through the stock OpenROAD flow, for inclusion in the top Makefile. The script
# runs as the flow bench, because its activity run needs the typical corner's netlists.

.PHONY: flow
flow: $(COSIM_FILES) build/logic/counter_core.vvp layout
	$(SIGNOFF) sim $(CONFIG) flow --corner tt --out build/signoff/flow
