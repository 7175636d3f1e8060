Known parallel resonance for the measurement tests
* 200 MHz and Q 23: L = 10 nH, C = 1 / ((2 pi 200 MHz)^2 10 nH) = 63.326 pF and
* R = Q 2 pi f0 L = 23 x 12.566 Ohm = 289.03 Ohm. A 1 A AC current into the tank makes
* v(inp) - v(inn) the transfer impedance, in phase with the drive at the peak.
Iin inn inp dc 0 ac 1
L1 inp inn 10n
C1 inp inn 63.326p
R1 inp inn 289.03
Rground inn 0 1
.control
ac lin 401 150e6 250e6
write resonance.raw v(inp) v(inn)
set filetype=ascii
write resonance_ascii.raw v(inp) v(inn)
.endc
.end
