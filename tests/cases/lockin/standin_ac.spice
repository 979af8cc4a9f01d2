* Behavioural lock-in for the cutoff bench's operating-point check
* Each mixer output is 0.65 V plus 2.5 times the input difference, and each follower is a buffer
* with a 1 kHz pole whose output sits 0.05 V above its input, so the cutoff is exactly 1 kHz. The
* tests move an offset past the bench's 0.1 V limit.
.subckt lockin INP INN LOP LON OUTP OUTN VDD VSS
Ba outa VSS v = 0.65 + 2.5 * (v(INP) - v(INN))
Bb outb VSS v = 0.65 - 2.5 * (v(INP) - v(INN))
Bp sourcep VSS v = v(outa) + 0.05
Bn sourcen VSS v = v(outb) + 0.05
Rp sourcep OUTP 1Meg
Rn sourcen OUTN 1Meg
Cp OUTP VSS 159.1549p
Cn OUTN VSS 159.1549p
.ends lockin
