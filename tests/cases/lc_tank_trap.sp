* lc_tank_trap: an ideal LC tank under trap at a fixed step of T/nstep (test of trap, not the IP)
* Known answer (design review, R7): trap runs the tank slow by pi^2/(3 nstep^2),
* -1316 ppm at nstep = 50 and -329 ppm at nstep = 100.  tests/test_measure.py rewrites the
* nstep line and reads the waveform that wrdata writes to tank.txt.
.param lval=1n cval=2.47p
.param nstep=50
.param tper={2*3.141592653589793*sqrt(lval*cval)}
L1 a 0 {lval}
C1 a 0 {cval} ic=1
.options method=trap
.tran {tper/nstep} {62*tper} 0 {tper/nstep} uic
.control
run
wrdata tank.txt v(a)
.endc
.end
