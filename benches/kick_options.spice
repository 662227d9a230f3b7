* Kick solver options

* Trapezoidal integration damps nothing, so a decay that it reads is the circuit's. At a coarse step it reads the
* decay slightly short, so the figure errs toward a failure: 10 ps is the largest step at which the known-answer
* trap (Q of 50 at 5.5 GHz) still reads within 3 dB of its analytic decay, 2.8 dB short over 30 ns.
.options method=trap maxord=2
.control
set kick_step = 10p
set kick_stop = 42n
.endc
