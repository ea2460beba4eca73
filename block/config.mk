export DESIGN_NAME = restick_block
export PLATFORM = sky130hd

ifeq ($(strip $(CELLS)),)
  $(error CELLS is empty; run the block through block/block.mk)
endif

block_dir := $(abspath $(dir $(DESIGN_CONFIG)))
repo_dir := $(abspath $(block_dir)/..)

export WORK_HOME = $(repo_dir)/build/block

# netlist
export VERILOG_FILES = $(block_dir)/block.v
export SYNTH_NETLIST_FILES = $(block_dir)/block.v
export SDC_FILE = $(block_dir)/block.sdc

# cell views
export ADDITIONAL_LEFS = $(CELLS:%=$(repo_dir)/build/lef/%.lef)
export ADDITIONAL_GDS = $(CELLS:%=$(repo_dir)/build/gds/%.gds)
export ADDITIONAL_LIBS = $(repo_dir)/build/lib/restick__tt_025C_1v80.lib

# floorplan
# The platform's met4 and met5 straps need 29 um of core each way.
export DIE_AREA = 0 0 45 45
export CORE_AREA = 5 5 40 40

# The block must hold only our cells, taps and fill, so the flow's timing
# repairs, which would insert or swap in kit cells, are skipped, and kit
# buffers are kept off the ports.
export REMOVE_ABC_BUFFERS = 1
export DONT_BUFFER_PORTS = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1

# Nothing reads the flow's metrics report, so it is not written.
export SKIP_REPORT_METRICS = 1
