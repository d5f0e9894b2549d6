* comparator pair with known delays: an ideal decision on each input pair, delayed by a digital buffer
* with set rise and fall delays; dead_b holds dlate low

.subckt slicer_pair vdd vss a_inp a_inn b_inp b_inn vcm cal trim_a5 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0
+ trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 dnow dlate ib_ca ib_cb
rla a_inp a_inn 1meg
rlb b_inp b_inn 1meg

bda da vss v = v(vdd,vss)*(0.5 + 0.5*tanh(2000*v(a_inp,a_inn)))
adeca [da] [qa] decide
abufa qa ra delay_a
adaca [ra] [dnow] drive

bdb db vss v = (1 - {dead_b})*v(vdd,vss)*(0.5 + 0.5*tanh(2000*v(b_inp,b_inn)))
adecb [db] [qb] decide
abufb qb rb delay_b
adacb [rb] [dlate] drive

.model decide adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-13 fall_delay=1e-13
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=2e-10 t_fall=2e-10
.model delay_a d_buffer rise_delay={delay_a_rise} fall_delay={delay_a_fall}
.model delay_b d_buffer rise_delay={delay_b_rise} fall_delay={delay_b_fall}
.ends
