* mekra-trap top level

* Analog macro with the op-amp output brought out beside the bias line, for the loop bench
.subckt mekra_trap_split rfin rfout vcc vdd vddl vss iref code0 code1 code2 code3 code4 code5 comp opout bline park

* RF path
xinput rfin rfb vss input_network
xcore col rfb bline vb2 rep_c sense vss core
xoutput col rfout vcc vss output_network

* bias loop
xbias iref ibias_comp ref vref ibias_amp idac park_vdd vdd vss bias
xopamp rep_c vref opout ibias_amp vdd vss opamp
xloopcaps rep_c bline vss loop_caps
xdac b0 b1 b2 b3 b4 b5 b0_n b1_n b2_n b3_n b4_n b5_n rep_c idac vdd vss dac
xq2bias vb2 vdd vss q2bias

* trim path
xshift0 code0 b0 b0_n vddl vdd vss level_shifter
xshift1 code1 b1 b1_n vddl vdd vss level_shifter
xshift2 code2 b2 b2_n vddl vdd vss level_shifter
xshift3 code3 b3 b3_n vddl vdd vss level_shifter
xshift4 code4 b4 b4_n vddl vdd vss level_shifter
xshift5 code5 b5 b5_n vddl vdd vss level_shifter
xsenseref sense ref vdd vss sense_ref
xcomparator sense ref comp ibias_comp park_vdd park_vdd_n vddl vdd vss comparator

* park the comparator once the code is final
xshiftpark park park_vdd park_vdd_n vddl vdd vss level_shifter

.ends mekra_trap_split

* Analog macro with the code inputs as pins
.subckt mekra_trap_analog rfin rfout vcc vdd vddl vss iref code0 code1 code2 code3 code4 code5 comp park
xsplit rfin rfout vcc vdd vddl vss iref code0 code1 code2 code3 code4 code5 comp bline bline park mekra_trap_split
.ends mekra_trap_analog

* Whole macro with the calibration logic co-simulated
.subckt mekra_trap rfin rfout vcc vdd vddl vss iref clk cal_en rst_n cal_done
xanalog rfin rfout vcc vdd vddl vss iref code0 code1 code2 code3 code4 code5 comp cal_done mekra_trap_analog

* bridge into the logic at one threshold, so no unknown enters
aenter [comp cal_en rst_n clk] [comp_d cal_en_d rst_n_d clk_d] enter_logic
asearch [comp_d cal_en_d rst_n_d clk_d] [done_d code5_d code4_d code3_d code2_d code1_d code0_d] search_logic
aleave [done_d code5_d code4_d code3_d code2_d code1_d code0_d] [done_out code5_out code4_out code3_out code2_out code1_out code0_out] leave_logic

* output resistance of the logic gates
rdone done_out cal_done 1k
rcode0 code0_out code0 1k
rcode1 code1_out code1 1k
rcode2 code2_out code2 1k
rcode3 code3_out code3 1k
rcode4 code4_out code4 1k
rcode5 code5_out code5 1k

* The Icarus link maps each bracket big-endian, so the first node is the top bit of the vector.
.model search_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_cosim.vvp"]
.model enter_logic adc_bridge in_low={vlogic/2} in_high={vlogic/2} rise_delay=10p fall_delay=10p
.model leave_logic dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2} t_rise=1n t_fall=1n

.ends mekra_trap
