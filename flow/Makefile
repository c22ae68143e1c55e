project := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
FLOW_HOME ?= /opt/orfs/flow
WORK ?= $(project)/build/flow
NUM_CORES ?= 2

.PHONY: all clean

# run from the work folder, because some steps write beside themselves
all:
	mkdir -p $(WORK)
	cd $(WORK) && $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(project)/flow/config.mk \
		WORK_HOME=$(WORK) NUM_CORES=$(NUM_CORES) finish

clean:
	rm -rf $(WORK)
