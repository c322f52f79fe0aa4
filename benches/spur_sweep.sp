Ourano-Chirp output spectrum and start-up over nine tuning points
* The point count reaches the control block as a constant vector.
.param points=9
.csparam count={points}
.include spur.inc
.end
