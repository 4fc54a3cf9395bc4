short dc_wave.txt in the format the dc bench writes
vclk clk 0 pulse(0 1.2 100n 1n 1n 96.65625n 195.3125n)
vready ready 0 pwl(0 0 200n 0 201n 1.2)
vdout dout 0 pwl(0 0 40n 0 41n 1.2 400n 1.2 401n 0 600n 0 601n 1.2 700n 1.2 701n 0)
rclk clk 0 1k
rready ready 0 1k
rdout dout 0 1k
.control
set num_threads=1
tran 25n 1000n
set wr_singlescale
set wr_vecnames
wrdata wrdata_short.txt v(dout) v(ready) v(clk)
.endc
.end
