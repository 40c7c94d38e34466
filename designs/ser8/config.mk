export DESIGN_NAME = ser8
include $(EVF_ROOT)/designs/common.mk
# Hold repair with 50 ps to spare: the placement-time parasitics ORFS repairs with leave the rst -> counter
# paths 15 ps short of the slow corner's hold at signoff (OpenRCX SPEF, tspc hold 66 ps at ss).
export HOLD_SLACK_MARGIN ?= 0.05
