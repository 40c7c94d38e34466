export DESIGN_NAME = des8
include $(EVF_ROOT)/designs/common.mk
