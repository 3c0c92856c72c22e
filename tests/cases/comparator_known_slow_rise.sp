comparator measures on signals with a known answer
* thresholds at -150 and +200 uA, pwm rises 5 ns and falls 3 ns after the fast ramps cross them
vavdd avdd 0 3.3
isample 0 feed pwl(0 0 1u 0 1.2u 400u 1.5u 400u 3.5u -400u 5.5u 400u
+ 5.7u 450u 5.76u -450u 5.9u -450u 5.96u 450u)
vmeter feed 0 0
vpwm pwm 0 pwl(0 0 2.874u 0 2.876u 3.3 4.999u 3.3 5.001u 0
+ 5.744u 0 5.746u 3.3 5.945333u 3.3 5.947333u 0)
.tran 0.1n 6.1u 0 0.1n
.control
run
.endc
.include ../../benches/measure_comparator.inc
.end
