export DESIGN_NAME = allcells
include $(EVF_ROOT)/designs/common.mk
