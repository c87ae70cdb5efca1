* Current mirror demo

* Current into in is mirrored by mb, and mpb returns it from vdd at out.
.subckt demo_mirror in out vdd vss
XMA in in vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
XMB x in vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
XMD1 vss vss vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
XMD2 vss vss vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
XMPA x x vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
XMPB out x vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
.ends demo_mirror
