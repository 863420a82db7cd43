* Header without models, for the delay bench's failure test
.param vdd=1.2
