* stub model header for the runner's tests: no models, only what a corner header sets
.temp 27
.param vdd=1.8
