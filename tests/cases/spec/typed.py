"""The spec check's own case: a bench ramp typed again under another name (must be found)."""
EDGE = 40e-12  # the characterisation ramp
