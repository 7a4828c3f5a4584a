* speedwindow ramp and steps at 40 MS/s
.param period=25n
.param ramp_edges=112
.include ramp_body.inc
.end
