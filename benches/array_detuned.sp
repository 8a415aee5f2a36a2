array skew at 800 MHz with ring 3 detuned by 2 percent

.include $ROOT/benches/array.sp
.param detune = 0.02
