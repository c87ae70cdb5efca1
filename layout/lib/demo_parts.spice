* Kit parts demo

.subckt demo_parts g d p m top bot vss
XM1 d g vss vss sg13_hv_nmos w=8u l=0.45u ng=4 m=1
XR1 p m vss rppd w=0.5u l=2u m=1 b=0
XC1 top bot cap_cmim w=5u l=5u m=1
.ends demo_parts
