* circuits of the whole oscillator
.include ../circuits/vbias.sp
.include ../circuits/mvib.sp
.include ../circuits/mvib_hold.sp
.include ../circuits/follower.sp
.include ../circuits/quad.sp
.include ../circuits/doubler.sp
.include ../circuits/outbuf.sp
.include ../circuits/chirp_vco.sp
