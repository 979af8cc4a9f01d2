* Follower stand-in, 0.5 mV below its input
* The output follows the input through a 1 Meg and 159.1549 pF pole, so the cutoff is 1000.0 Hz.
.subckt lockin_filter IN OUT PG VDD VSS
Bfollow source VSS v = v(IN) - 0.5m
Rpole source OUT 1Meg
Cpole OUT VSS 159.1549p
.ends lockin_filter
