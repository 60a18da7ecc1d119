ronspire_cosim smoke test through d_cosim
.param vdd=0.7

* div_clk at 500 MHz, reset held from time zero to 4.5 ns, cancellation disabled at 30 ns
vclock clock 0 pulse(0 {vdd} 1n 20p 20p 0.98n 2n)
vreset reset 0 pwl(0 0 4.5n 0 4.52n {vdd})
vqnc qnc 0 pwl(0 {vdd} 30n {vdd} 30.02n 0)

.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p)
.model logic_high d_pullup
.model logic_low d_pulldown
.model ctrl d_cosim simulation="build/cosim/ronspire_cosim.so" delay=100p

abridge [clock reset qnc] [d_clock d_reset d_qnc] bridge_in
ahigh high logic_high
alow low logic_low

* in[31:0] MSB first: n_frac 0x4ccccd, n_int 10, qnc_en, rst_n, div_clk (N = 10.3)
actrl [low high low low high high low low high high low low high high low low high high low low high high low high
+ low high low high low d_qnc d_reset d_clock]
+ [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_mod4 d_mod3 d_mod2 d_mod1 d_mod0] ctrl

abridge_out [d_mod4 d_mod3 d_mod2 d_mod1 d_mod0 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [mod4 mod3 mod2 mod1 mod0 code7 code6 code5 code4 code3 code2 code1 code0] bridge_out

* decode both buses
.param th={vdd/2}
bmodulus modulus 0 v=(v(mod4)>th ? 16 : 0) + (v(mod3)>th ? 8 : 0) + (v(mod2)>th ? 4 : 0)
+ + (v(mod1)>th ? 2 : 0) + (v(mod0)>th ? 1 : 0)
bcode code 0 v=(v(code7)>th ? 128 : 0) + (v(code6)>th ? 64 : 0) + (v(code5)>th ? 32 : 0)
+ + (v(code4)>th ? 16 : 0) + (v(code3)>th ? 8 : 0) + (v(code2)>th ? 4 : 0)
+ + (v(code1)>th ? 2 : 0) + (v(code0)>th ? 1 : 0)

.tran 10p 54n

.control
run

* expected values 1 ns after each edge at N = 10.3
compose expect_modulus values 10 11 10 10 10 11 11 9 10 12 8 13 8 12 9 10 12 10 9 11 10 11 10 10
compose expect_code values 109 153 135 115 96 141 185 103 83 192 45 217 71 128 128 128 128 128 128 128 128 128 128 128

* outputs during reset
let passed = 0
let failed = 0
meas tran reset_modulus find v(modulus) at=4n
meas tran reset_code find v(code) at=4n
if reset_modulus = 10 & reset_code = 128
  let passed = passed + 1
else
  echo "miss: during reset modulus $&reset_modulus code $&reset_code"
  let failed = failed + 1
end

let edge = 0
while edge < 24
  let sample = 6n + 2n * edge
  meas tran modulus_at find v(modulus) at=$&sample
  meas tran code_at find v(code) at=$&sample
  echo "edge $&edge modulus $&modulus_at code $&code_at"
  if abs(modulus_at - expect_modulus[edge]) < 0.5 & abs(code_at - expect_code[edge]) < 0.5
    let passed = passed + 1
  else
    let want_modulus = expect_modulus[edge]
    let want_code = expect_code[edge]
    echo "miss: edge $&edge expected modulus $&want_modulus code $&want_code"
    let failed = failed + 1
  end
  let edge = edge + 1
end

echo "$&passed passed, $&failed failed"
if failed > 0
  quit 1
end
quit 0
.endc
.end
