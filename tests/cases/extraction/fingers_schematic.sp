* Two fingers
.subckt two_fingers vdd vss in
+ out
xa vdd in out vss sg13_hv_nmos w=10u l=0.5u ng=2
.ends two_fingers
