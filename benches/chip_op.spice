* the whole circuit from its operating point: supplies at full value from time zero and the clock
* from time zero. KLU finds it with no guesses for the 20 tt samples of untrim, every corner of trim
* and of the core bench, and agree at tt (operating points alone, at the same outputs as sparse with
* guesses; doc/failures.md, CI with the extracted core); KLU stops with "out of memory" where
* nodesets are given, and runs the whole circuit about twice as fast as sparse
.param up=1 t_clock=0
