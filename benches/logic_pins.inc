* Calibration clock and controls

* 1 MHz clock with 1 ns edges, reset released at 1.5 us, enable raised at cal_start
vclk clk_src 0 pulse(0 {vlogic} 0.5u 1n 1n 0.499u 1u)
rclk clk_src CLK 50
vreset reset_src 0 pwl(0 0 1.5u 0 {1.5u+1n} {vlogic})
rreset reset_src RST_N 50
venable enable_src 0 pwl(0 0 {cal_start} 0 {cal_start+1n} {vlogic})
renable enable_src CAL_EN 50
cdone CAL_DONE 0 10f
