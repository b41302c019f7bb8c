* Behavioural oscillator and divider

* The excess phase against fnom, in cycles, integrates f(vctrl) - fnom on a 1 F capacitor,
* so the node stays small and the solver's relative tolerance stays tight on it. The
* divided clock rises each time the whole phase passes a multiple of the ratio.
* edge=300 gives the divided clock a 10 to 90 % rise of about 6 ps, like the transistor
* divider's output (3.7 ps at ff, 7.2 ps at ss). The first value, 60, gave 24 ps, which
* delayed DN by 4.4 ps and moved the settled phase by about 5 ps.
.subckt vco_div_model vdd vss vctrl fb fnom=3e9 f0=3e9 f1=0 f2=0 f3=0 ratio=12 phase0=0 edge=300
Vrun run vss PWL(0 0 1p 1)
Bexcess vss excess I = v(run)*({f0} - {fnom} + {f1}*v(vctrl) + {f2}*v(vctrl)^2 + {f3}*v(vctrl)^3)
Cexcess excess vss 1
Rleak excess vss 1e15
Bfb fbs vss V = v(vdd)*0.5*(1 + tanh({edge}*sin(2*pi*({fnom}*time + v(excess))/{ratio})))
Rsrc fbs fb 200
.ends vco_div_model
