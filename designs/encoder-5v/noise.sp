* Branch noise size, first estimate from 4kT*gamma*gm of a sensor half (doc/sense-latch-hand-calculation.md)
.param inoise_sigma=25n
