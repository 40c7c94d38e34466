# The specification reader's own case: a table header left open on line 3.
[supply]
[corner.tt
model = "mos_tt"
