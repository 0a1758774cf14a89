* Debug header for the behavioural lane: no device models are needed.
.param vdd=1.8
.temp 27
