CELLS ?= re_oai21_1 re_aoi221_1 re_aoi211_1 re_mux2i_1 re_aoi21_1 re_aoi22_1 re_oai22_1 re_inv_1 re_aoi21_2 re_oai21_2

BLOCK_WORK := build/block
BLOCK_RESULTS := $(BLOCK_WORK)/results/sky130hd/restick_block/base
BLOCK_VIEWS = $(CELLS:%=build/lef/%.lef) $(CELLS:%=build/gds/%.gds) build/lib/restick__tt_025C_1v80.lib
BLOCK_SOURCES := $(addprefix block/,config.mk block.v block.sdc)

.PHONY: block
block: $(BLOCK_WORK)/6_final.gds

# The flow's own make misses changes to our sources and config, so start
# each run from an empty work area; the whole run takes about a minute.
# The flow's rules are not safe under make -j, so its make runs alone.
$(BLOCK_WORK)/6_final.gds: $(BLOCK_VIEWS) $(BLOCK_SOURCES)
	rm -rf $(addprefix $(BLOCK_WORK)/,logs objects reports results 6_final.odb 6_final.gds)
	$(MAKE) -j1 -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath block/config.mk) CELLS="$(CELLS)" NUM_CORES=$$(nproc)
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_WORK)/6_final.odb
	cp $(BLOCK_RESULTS)/6_final.gds $@

$(BLOCK_WORK)/6_final.odb: $(BLOCK_WORK)/6_final.gds
