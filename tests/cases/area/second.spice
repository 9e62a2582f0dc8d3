.subckt second vdd vss a
xm a a vss vss sg13_lv_nmos w=3u l=2u ng=1
xc_cap a vss cap_cmim w=0.072m l=72u
.ends second
