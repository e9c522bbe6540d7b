* coil_pi: the 0.6 nH differential tank coil as a pi model (never drawn).
* Q = 10 at 8 GHz as series R: 2*pi*8G*0.6n/10 = 3.02 ohm, 1.51 ohm a half.
* Each end: 20 fF of oxide to substrate in series with 100 ohm of substrate
* (adds about 3 % loss at 8 GHz, no DC path). Centre tap on vcc.
.subckt coil_pi tp tn vcc vss
L1 tp m1 0.3n          ; half the differential 0.6 nH (halves not coupled)
R1 m1 vcc 1.51         ; Q = 10 at 8 GHz
L2 tn m2 0.3n
R2 m2 vcc 1.51
C1 tp s1 20f           ; oxide under the end turn
R3 s1 vss 100          ; substrate
C2 tn s2 20f
R4 s2 vss 100
.ends coil_pi
