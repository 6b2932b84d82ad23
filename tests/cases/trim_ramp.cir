* trim_ramp.cir  ITEST that steps with the trim code, for the search tests

* Each code step moves ITEST by step uA from base uA, and the whole reading
* falls by 0.2 % a kelvin above 27 C. The including deck sets base, step and
* itest_target, and its .temp.
Vvdd     vdd    0      1.2
Rsp      vdd    0      1k
Vcode3   code3  0      dc 1.2
Vcode2   code2  0      dc 0
Vcode1   code1  0      dc 0
Vcode0   code0  0      dc 0
Vitest   vdd    itest  0
Bitest   itest  0      i = 1u*({base} + {step}*(8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/1.2)
+                          * (1 - 2e-3*(temper - 27))
Rcode3   code3  0      1meg
Rcode2   code2  0      1meg
Rcode1   code1  0      1meg
Rcode0   code0  0      1meg
