* tfb_bank: 8 varpair units, thermometer; bit i at 1 puts d<i> at 1.2 V (A inverted), db<i> at 0.
* Gates of a side share one node: ONE cap_cmim to the tank, ONE rppd to vg (R10).
* Same cell and the same k as tib: gate node about 5.8 fF + 1.8 fF of the 20 k rppd;
* cmim 3.5 um (19 fF) gives k = 0.71. (A 50 k rppd put 4.5 fF on the node and cut k to 0.58.)
.subckt tfb_bank vdd vss tp tn vg d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7
XCp tp gp cap_cmim w=3.5e-6 l=3.5e-6 m=1   ; coupling, 2.5x the side's gate capacitance
XCn tn gn cap_cmim w=3.5e-6 l=3.5e-6 m=1
XRp gp vg vss rppd w=0.5e-6 l=39e-6 b=0 m=1   ; gate bias from vg
XRn gn vg vss rppd w=0.5e-6 l=39e-6 b=0 m=1
X0 gp gn d0 db0 vdd varpair
X1 gp gn d1 db1 vdd varpair
X2 gp gn d2 db2 vdd varpair
X3 gp gn d3 db3 vdd varpair
X4 gp gn d4 db4 vdd varpair
X5 gp gn d5 db5 vdd varpair
X6 gp gn d6 db6 vdd varpair
X7 gp gn d7 db7 vdd varpair
.ends tfb_bank
