export DESIGN_NAME = ser8div
# ser8div.v reads ser8's RTL through `include "ser8/ser8.v"` (VERILOG_INCLUDE_DIRS = designs, designs/common.mk)
include $(EVF_ROOT)/designs/common.mk
