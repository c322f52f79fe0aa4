Ourano-Chirp output spectrum and start-up over nine tuning points
* The point count reaches the control block as the value of Vpoints.
.param points=9
Vpoints NCOUNT 0 {points}
.include spur.inc
.end
