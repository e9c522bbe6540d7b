* A small hand-written retime (not generated), for tests/test_retime.py's thin-oxide walk (retime_post.thin_oxide):
* retime's own ports, two thin-oxide devices (xm1 on ref and net1, xm2 on bb1, net1 and vdd) and a
* thick-oxide nmos that the walk leaves out.
.subckt retime ref fb bb rst_n bb1 bb0 clk_log refok vdd vss
xm1 net1 ref vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xm2 bb1 net1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmhv bb0 fb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends retime
