* Parallel RLC kicked by a current pulse, at a set quality factor
.include KICK_OPTIONS
.param quality=QUALITY inductance=1n frequency=5.5g
.param capacitance={1/((6.283185307*frequency)^2*inductance)}
Ltank out 0 {inductance}
Ctank out 0 {capacitance}
Rtank out 0 {quality*6.283185307*frequency*inductance}
Ikick 0 out pulse(0 1m 2n 10p 10p 20p)
.control
set wr_singlescale
set wr_vecnames
tran $kick_step $kick_stop 0 $kick_step
wrdata kick.txt v(out)
.endc
.end
