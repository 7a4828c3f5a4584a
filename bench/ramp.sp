* speedwindow ramp and steps at 25 MS/s
.param period=40n
.param ramp_edges=112
.include ramp_body.inc
.end
