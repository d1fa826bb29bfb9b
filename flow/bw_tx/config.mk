export DESIGN_NAME = bw_tx
include $(dir $(DESIGN_CONFIG))/../common.mk

export SDC_FILE = $(PROJECT_ROOT)/flow/bw_tx/constraint.sdc

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
