* Two-stage Miller op-amp
.subckt miller_amp vdd vss inp inn out ibuf

* bias diode, 5 uA from colload, 1 uA a finger
xbias ibuf ibuf vdd vdd sg13_hv_pmos w=20u l=1u ng=5 ad=4.4p as=4.4p pd=26.2u ps=26.2u

* Filter the bias line because the diode's noise, copied six times into the
* second stage, was the largest output noise term at 70 C.
xfilter vdd ibuf cap_cmim w=50u l=50u

* tail, 15 uA at the bias density, wide enough to keep 0.19 V of drain room at 2.0 V in ss_cold
xtail tail ibuf vdd vdd sg13_hv_pmos w=60u l=1u ng=15 ad=12p as=12p pd=70u ps=70u

* input pair, W/L 160 in weak inversion for the most gm per uA and the lowest Vsg
xinp first inp tail vdd sg13_hv_pmos w=80u l=0.5u ng=4 ad=15.2p as=21.2p pd=81.52u ps=122.1u
xinn diode inn tail vdd sg13_hv_pmos w=80u l=0.5u ng=4 ad=15.2p as=21.2p pd=81.52u ps=122.1u

* mirror load, L 2u for matching, since a longer L lowers the mirror pole and costs phase
xmirdio diode diode vss vss sg13_hv_nmos w=4u l=2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xmirout first diode vss vss sg13_hv_nmos w=4u l=2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* second stage, 30 uA, eight fingers at the mirror's density so the systematic offset is nil
xsecond out first vss vss sg13_hv_nmos w=16u l=2u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u

* current source load, 30 uA, 1 uA a finger like the bias diode
xload out ibuf vdd vdd sg13_hv_pmos w=120u l=1u ng=30 ad=22.8p as=24p pd=131.4u ps=140u

* compensation, 3.75 pF sets 6 MHz with the pair's gm and keeps the noise near kT/C
* nulling resistor, about 6.3 kOhm, a little above 1/gm of the second stage
xnull first comp vss rppd w=1u l=24u
xmiller comp out cap_cmim w=50u l=50u

.ends
