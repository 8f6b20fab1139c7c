* loop_two_pole: a linear two-pole loop broken as benches/bias_servo.sp breaks the servo (tests/cases)
* Generates loop_two_pole_v.dat, loop_two_pole_i.dat (T0 = 1000) and loop_low_gain_v.dat,
* loop_low_gain_i.dat (T0 = 0.5, never crossing 0 dB): cd tests/cases && ngspice -b loop_two_pole.sp
* loop:  MDG (load: RL) -> g1, R1 || C1 (pole 1, inverting) -> g2 into DG (Ro || Co) -> probe -> MDG
*        T(s) = gm1*R1/(1 + s*R1*C1) * gm2/(1/Ro + 1/RL + s*Co); Ro = RL, so the voltage run's ratio
*        alone is twice T.
* loop_bad_garbled_v.dat and loop_bad_truncated_v.dat are loop_two_pole_v.dat with one value on line 51
* garbled, and cut in the middle of line 101.
vprb mdg dg dc 0 ac 1
iprb 0 dg dc 0 ac 0
rl mdg 0 10k
g1 n1 0 mdg 0 1m
r1 n1 0 100k
c1 n1 0 15.9155p
g2 0 dg n1 0 2m
ro dg 0 10k
co dg 0 318.31f
.control
ac dec 20 1k 10g
set wr_singlescale
set wr_vecnames
wrdata loop_two_pole_v.dat v(dg) v(mdg) i(vprb)
alter vprb acmag=0
alter iprb acmag=1
ac dec 20 1k 10g
wrdata loop_two_pole_i.dat v(dg) v(mdg) i(vprb)
alter g2 gain=1u
alter vprb acmag=1
alter iprb acmag=0
ac dec 20 1k 10g
wrdata loop_low_gain_v.dat v(dg) v(mdg) i(vprb)
alter vprb acmag=0
alter iprb acmag=1
ac dec 20 1k 10g
wrdata loop_low_gain_i.dat v(dg) v(mdg) i(vprb)
.endc
.end
