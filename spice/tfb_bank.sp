* tfb_bank: 8 varpair units, thermometer; bit i at 1 puts d<i> at vdd (A inverted), db<i> at 0.
* vdd here is the quiet bank supply (the top's vddq); vg is half of it, as for tib_bank.
* Gates of a side share one node: ONE cap_cmim to the tank, ONE rppd to vg (R10).
* Same cell and about the same k as tib: gate node about 5.2 fF of units, 1.8 fF of the 20 k rppd and
* the 2.1 fF wire below; cmim 3.8 um (22 fF) gives k = 0.70. (A 50 k rppd put 4.5 fF on the node.)
.subckt tfb_bank vdd vss tp tn vg d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7
XCp tp gp cap_cmim w=3.8e-6 l=3.8e-6 m=1   ; coupling, 2.4x the side's gate capacitance (k 0.70)
XCn tn gn cap_cmim w=3.8e-6 l=3.8e-6 m=1
XRp gp vg vss rppd w=0.5e-6 l=39e-6 b=0 m=1   ; gate bias from vg
XRn gn vg vss rppd w=0.5e-6 l=39e-6 b=0 m=1
* gate-node wire a side, shared by the 8 units: 10 um (8 units at a 1.2 um pitch) + 15 um to the cmim = 25 um of Metal5 at the kit's
* 0.0857 fF/um (libs.tech/librelane config.tcl, LAYERS_RC) = 2.1f
Cwgp gp vss 2.1f
Cwgn gn vss 2.1f
X0 gp gn d0 db0 vdd varpair
X1 gp gn d1 db1 vdd varpair
X2 gp gn d2 db2 vdd varpair
X3 gp gn d3 db3 vdd varpair
X4 gp gn d4 db4 vdd varpair
X5 gp gn d5 db5 vdd varpair
X6 gp gn d6 db6 vdd varpair
X7 gp gn d7 db7 vdd varpair
.ends tfb_bank
