Ourano-Chirp output spectrum and start-up
* bottom, middle and top of the tuning range
* The point count reaches the control block as the value of Vpoints.
.param points=3
Vpoints NCOUNT 0 {points}
.include spur.inc
.end
