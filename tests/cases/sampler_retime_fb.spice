* retime's first lines as its netlist gives them (a part: the devices gated by fb and two that are not)
.subckt retime ref fb bb rst_n bb1 bb0 clk_log refok vdd vss
XMCFp vdd fb vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=1 m=1
XMCFn vss fb vss vss sg13_lv_nmos w=2.8u l=0.13u ng=1 m=1
XMF1p fn fb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMF1n fn fb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMF2p fp fn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMF2n fp fn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
