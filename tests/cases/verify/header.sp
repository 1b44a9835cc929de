* Header for the made-up cells, which need no device model
.temp 25
.param vdd=0.7
