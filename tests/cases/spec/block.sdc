# The spec check's own case: an SDC typed by hand (must be found: SDCs are written from the spec).
create_clock -name clk -period 1.0 [get_ports clk]
