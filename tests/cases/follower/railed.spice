* Follower stand-in held at VDD
* The output sits at VDD whatever its input, as on the false root of the real follower.
.subckt lockin_filter IN OUT PG VDD VSS
Bfollow source VSS v = v(VDD)
Rpole source OUT 1Meg
Cpole OUT VSS 159.1549p
.ends lockin_filter
