Ourano-Chirp output spectrum and start-up
* bottom, middle and top of the tuning range
* The point count reaches the control block as a constant vector.
.param points=3
.csparam count={points}
.include spur.inc
.end
