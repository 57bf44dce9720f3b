# Cells whose output the open-output test cuts, as lclayout left buf_1's X in
# the trials of the plan's Layout section. The test removes every met1 shape
# that touches the output's labelled li1, so the output's n and p drains part.
# clkbuf_1 is left out, since its template and cut are buf_1's.

[lullclock__inv_1]
output = "Y"

[lullclock__buf_1]
output = "X"
