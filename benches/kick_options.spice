* Kick solver options

* Trapezoidal integration neither damps nor invents decay at 1 ps steps, where gear at 20 points a period damps a 10 GHz mode like a Q of 80.
.options method=trap maxord=2
.control
set kick_step = 1p
set kick_stop = 50n
.endc
