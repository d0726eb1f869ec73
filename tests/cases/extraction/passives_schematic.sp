* RC filter
.subckt filter in out vss
xcap out vss cap_cmim w=20u l=20u
xres in out vss rppd w=1u l=24u
xbleed out in vss vss sg13_hv_nmos w=2u l=4u ng=1 ad=0.5p as=0.5p pd=3u ps=3u
.ends filter
