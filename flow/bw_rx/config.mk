export DESIGN_NAME = bw_rx
include $(dir $(DESIGN_CONFIG))/../common.mk

export SDC_FILE = $(PROJECT_ROOT)/flow/bw_rx/constraint.sdc

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
