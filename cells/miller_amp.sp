* Two-stage Miller op-amp
.subckt miller_amp vdd vss inp inn out ibuf

* bias diode, 5 uA from colload, 1 uA a finger
xbias ibuf ibuf vdd vdd sg13_hv_pmos w=20u l=1u ng=5 ad=4.4p as=4.4p pd=26.2u ps=26.2u

* Filter the bias line because the diode's noise, copied six times into the
* second stage, was the largest output noise term at 70 C.
* 50 um square as four 25 um units, since the kit's generator stops at 30 um.
* The top plate is on ibuf so that the bottom plate's substrate capacitance sits on vdd.
xfilter1 ibuf vdd cap_cmim w=25u l=25u
xfilter2 ibuf vdd cap_cmim w=25u l=25u
xfilter3 ibuf vdd cap_cmim w=25u l=25u
xfilter4 ibuf vdd cap_cmim w=25u l=25u

* tail, 15 uA at the bias density, wide enough to keep 0.19 V of drain room at 2.0 V in ss_cold
xtail tail ibuf vdd vdd sg13_hv_pmos w=60u l=1u ng=15 ad=12p as=12p pd=70u ps=70u

* input pair, W/L 160 in weak inversion for the most gm per uA and the lowest Vsg
* Each finger is a unit of its own in the cross-coupled quad, so no junction is shared.
xinp first inp tail vdd sg13_hv_pmos w=80u l=0.5u ng=4 ad=27.2p as=27.2p pd=162.72u ps=162.72u
xinn diode inn tail vdd sg13_hv_pmos w=80u l=0.5u ng=4 ad=27.2p as=27.2p pd=162.72u ps=162.72u

* mirror load, L 2u for matching, since a longer L lowers the mirror pole and costs phase
* Interdigitated with the diode's drains at the ends and the output's drain in the middle.
xmirdio diode diode vss vss sg13_hv_nmos w=4u l=2u ng=2 ad=1.36p as=0.76p pd=9.36u ps=4.76u
xmirout first diode vss vss sg13_hv_nmos w=4u l=2u ng=2 ad=0.76p as=0.76p pd=4.76u ps=4.76u

* second stage, 30 uA, eight fingers at the mirror's density so the systematic offset is nil
xsecond out first vss vss sg13_hv_nmos w=16u l=2u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u

* current source load, 30 uA, 1 uA a finger like the bias diode
xload out ibuf vdd vdd sg13_hv_pmos w=120u l=1u ng=30 ad=22.8p as=24p pd=131.4u ps=140u

* compensation, 3.75 pF sets 6 MHz with the pair's gm and keeps the noise near kT/C
* nulling resistor, about 6.3 kOhm, a little above 1/gm of the second stage
xnull first comp vss rppd w=1u l=24u
* Miller capacitor, 50 um square as four 25 um units with the bottom plates on out
xmiller1 comp out cap_cmim w=25u l=25u
xmiller2 comp out cap_cmim w=25u l=25u
xmiller3 comp out cap_cmim w=25u l=25u
xmiller4 comp out cap_cmim w=25u l=25u

.ends
