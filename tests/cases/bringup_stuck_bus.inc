* Bus that reads 0xA7 at every address
.param vdd=1.2
.param fref=200000000
.param ref_delay=1e-09
.param logic=2
.param stop_time=1e-06
.param out_step=3.125e-10
.param max_step=2.5e-10
.param read_b7=1
.param read_b6=0
.param read_b5=1
.param read_b4=0
.param read_b3=0
.param read_b2=1
.param read_b1=1
.param read_b0=1
