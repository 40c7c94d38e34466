export DESIGN_NAME = prbs7
include $(EVF_ROOT)/designs/common.mk
