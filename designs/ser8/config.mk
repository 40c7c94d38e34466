export DESIGN_NAME = ser8
include $(EVF_ROOT)/designs/common.mk
