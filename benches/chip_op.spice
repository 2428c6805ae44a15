* the whole circuit from its operating point: supplies at full value from time zero and the clock
* from time zero. no nodesets: the decks run on KLU, which stops with "out of memory" where they
* are given and finds this operating point without them (doc/failures.md, CI with the extracted core)
.param up=1 t_clock=0
