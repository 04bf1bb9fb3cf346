* tt sample 3
.option seed=3
.temp 85
.param vdd=1.14
.param vddh=3.0
