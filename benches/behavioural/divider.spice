* BEHAVIOURAL DIVIDER
* Stands in for the TSPC divider. Its first output edge comes on the n-th input edge, delay after the
* input's crossing of vdd/2. The output ramp crosses vdd/2 half its rise time after the event.
.subckt behavioural_divider clk fb vdd vss params: n=8 delay=100e-12
asample [clk] [clock] sampler
.model sampler adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
adivide clock divided divide
.model divide d_fdiv(div_factor={n} high_cycles={floor(n/2)} i_count=0 rise_delay={max(delay - 31e-12, 1e-12)}
+ fall_delay={max(delay - 31e-12, 1e-12)})
abridge [divided] [fb] bridge
.model bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=60e-12 t_fall=60e-12)
.ends behavioural_divider
