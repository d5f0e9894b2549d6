* front end with known trip points: path a and path b trip at offset + (code - 32) times a step,
* with the step set apart below and above code 32 so that code 0 sits low_x below and code 63 high_x above
* offsets and sides in volts, delays in seconds; stuck_a holds dnow low

.subckt frontend vdd vss inp inn rate dtrim3 dtrim2 dtrim1 dtrim0
+ dtrim125_3 dtrim125_2 dtrim125_1 dtrim125_0 cal
+ trim_a5 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0
+ trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 dnow dlate
rin inp inn 1meg

bcode_a code_a vss v = 32*u(v(trim_a5)-0.9) + 16*u(v(trim_a4)-0.9) + 8*u(v(trim_a3)-0.9)
+ + 4*u(v(trim_a2)-0.9) + 2*u(v(trim_a1)-0.9) + u(v(trim_a0)-0.9)
bcode_b code_b vss v = 32*u(v(trim_b5)-0.9) + 16*u(v(trim_b4)-0.9) + 8*u(v(trim_b3)-0.9)
+ + 4*u(v(trim_b2)-0.9) + 2*u(v(trim_b1)-0.9) + u(v(trim_b0)-0.9)

bta ta vss v = {offset_a} + (v(code_a)-32)*(u(v(code_a)-31.5)*{high_a}/31 + u(31.5-v(code_a))*{low_a}/32)
btb tb vss v = {offset_b} + (v(code_b)-32)*(u(v(code_b)-31.5)*{high_b}/31 + u(31.5-v(code_b))*{low_b}/32)

bda da vss v = (1 - {stuck_a})*v(vdd,vss)*(0.5 + 0.5*tanh(2000*(v(inp,inn) - v(ta))))
adeca [da] [qa] decide
abufa qa ra delay_a
adaca [ra] [dnow] drive

bdb db vss v = v(vdd,vss)*(0.5 + 0.5*tanh(2000*(v(inp,inn) - v(tb))))
adecb [db] [qb] decide
abufb qb rb delay_b
adacb [rb] [dlate] drive

.model decide adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-13 fall_delay=1e-13
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=2e-10 t_fall=2e-10
.model delay_a d_buffer rise_delay={delay_a} fall_delay={delay_a}
.model delay_b d_buffer rise_delay={delay_b} fall_delay={delay_b}
.ends
