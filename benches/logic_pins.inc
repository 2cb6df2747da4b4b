* Calibration clock and controls

* 1 MHz clock with 1 ns edges, reset released once the rails are up, enable raised at cal_start
* The decks raise the enable while the rails still ramp and release the reset just after them, the
* order that leaves the search the least time to settle before its first decision. The reset must stay
* low until VDDL is up, because the registers come up in any state with their supply.
vclk clk_src 0 pulse(0 {vlogic} 0.5u 1n 1n 0.499u 1u)
rclk clk_src CLK 50
vreset reset_src 0 pwl(0 0 1.1u 0 {1.1u+1n} {vlogic})
rreset reset_src RST_N 50
venable enable_src 0 pwl(0 0 {cal_start} 0 {cal_start+1n} {vlogic})
renable enable_src CAL_EN 50
cdone CAL_DONE 0 10f
