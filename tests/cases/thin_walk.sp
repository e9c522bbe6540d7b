* A small hand-written netlist (not generated), for tests/test_ngspice.py's walk to the kit's devices
* (ngspice.subcircuits and ngspice.devices): cell blk with two inverters of thin-oxide devices, a
* thick-oxide nmos, an HBT, a cap_cmim and an rppd; inv defined twice (ngspice keeps the first).
.subckt inv a y vdd vss
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; the pull-down
.ends inv

.subckt blk a y vdd vss
* two inverters in a row: a -> mid -> y
xi1 a mid vdd vss inv
xi2 mid y vdd vss inv
xmhv y bias vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xq1 vdd bias e1 vss npn13g2 Nx=1 le=0.9u
xc1 e1 vss cap_cmim w=5u l=5u
xr1 bias vdd
+ vss rppd w=0.5u l=2u
.ends blk

* a second inv, ignored by ngspice ("redefinition of .subckt inv, ignored")
.subckt inv a y vdd vss
xmp y a vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
xmn y a vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
.ends inv
