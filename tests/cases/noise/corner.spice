* corner header of the noise deck tests
.param vdd=0.7
.param res_scale=1
.param cap_scale=1
.param cwire=1.5e-16
