v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {beta multiplier} -40 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=mmirror l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=core}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=mreference_p l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 220 -170 0 0 {name=l7 lab=vbp}
C {lab_pin.sym} 220 -200 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=mreference_n l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l9 lab=core}
C {lab_pin.sym} -20 -60 0 0 {name=l10 lab=core}
C {lab_pin.sym} 20 -30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 -60 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -60 0 0 {name=mwide l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -90 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 180 -60 0 0 {name=l14 lab=core}
C {lab_pin.sym} 220 -30 0 0 {name=l15 lab=degenerate}
C {lab_pin.sym} 220 -60 0 1 {name=l16 lab=vss}
C {sg13g2_pr/rsil.sym} 220 60 0 0 {name=rdegenerate w=0.5e-6 l=750e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 30 0 0 {name=l17 lab=degenerate}
C {lab_pin.sym} 220 90 0 0 {name=l18 lab=vss}
T {unit diode sizes as in the bias contract
four times wider sets the vgs difference
resistor sets 10 uA at typical
rsil, not rppd, because its rise of about 3100 ppm/K
cancels the weak-inversion current's kT/q, so the tails
stay within 8 percent from -40 to 125 C} 280 -120 0 0 0.2 0.2 {}

T {start-up} 400 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=mstart_pullup l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 480 -200 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 520 -170 0 0 {name=l21 lab=start}
C {lab_pin.sym} 520 -200 0 1 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -60 0 0 {name=mstart_sense l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -90 0 0 {name=l23 lab=start}
C {lab_pin.sym} 480 -60 0 0 {name=l24 lab=core}
C {lab_pin.sym} 520 -30 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 520 -60 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -130 0 0 {name=mstart_inject l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -160 0 0 {name=l27 lab=vbp}
C {lab_pin.sym} 680 -130 0 0 {name=l28 lab=start}
C {lab_pin.sym} 720 -100 0 0 {name=l29 lab=core}
C {lab_pin.sym} 720 -130 0 1 {name=l30 lab=vss}
T {weak pullup of a few microamps, so the core starts
within a 100 ns supply ramp at the slow corner
sense pulls start low once the core carries current} 560 -20 0 0 0.2 0.2 {}

T {vbn driver} 900 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=msource_vbn l=1u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 980 -200 0 0 {name=l36 lab=vbp}
C {lab_pin.sym} 1020 -170 0 0 {name=l37 lab=vbn}
C {lab_pin.sym} 1020 -200 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -60 0 0 {name=mdiode_vbn l=1u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -90 0 0 {name=l39 lab=vbn}
C {lab_pin.sym} 980 -60 0 0 {name=l40 lab=vbn}
C {lab_pin.sym} 1020 -30 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1020 -60 0 1 {name=l42 lab=vss}
T {ten units mirrored into ten unit diodes
gives the unit voltage from a tenth of the impedance,
because the ring tails hang about 4 pF on vbn
and kick it when the ring starts} 1060 -120 0 0 0.2 0.2 {}

T {ring tail driver} 1300 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=msource_ring l=1u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 0 {name=lr0 lab=vdd}
C {lab_pin.sym} 1280 -200 0 0 {name=lr1 lab=vbp}
C {lab_pin.sym} 1320 -170 0 0 {name=lr2 lab=vring}
C {lab_pin.sym} 1320 -200 0 1 {name=lr3 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -60 0 0 {name=mdiode_ring l=1u w=15u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -90 0 0 {name=lr4 lab=vring}
C {lab_pin.sym} 1280 -60 0 0 {name=lr5 lab=vring}
C {lab_pin.sym} 1320 -30 0 0 {name=lr6 lab=vss}
C {lab_pin.sym} 1320 -60 0 1 {name=lr7 lab=vss}
T {ten units into a diode of 7.5 units, so the ring tails run a third above the
unit current they took from vbn, which re-centres the band plan on the drawn
core's wiring. vbn keeps the unit voltage for the pump and the comparators} 1360 -120 0 0 0.2 0.2 {}

T {decoupling} 400 80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 500 180 0 0 {name=cvbn model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 150 0 0 {name=l31 lab=vbn}
C {lab_pin.sym} 500 210 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 650 180 0 0 {name=cvbp model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 650 150 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 650 210 0 0 {name=l34 lab=vbp}
T {about 1 pF each against ripple from the ring tails
more on vbn slows its recovery from the start kick} 720 180 0 0 0.2 0.2 {}

T {varactor gate bias} 400 320 0 0 0.3 0.3 {}
T {5/8 vdd from eight equal rppd segments of about 0.8 kohm, about 180 ua at typical} 400 345 0 0 0.2 0.2 {}
T {a full-window vctrl step kicks vvar_low by 15 to 22 mV through the varactor channels.
with 10 kohm segments the tap recovered with a time constant near 100 ns, inside the
loop bandwidth, and its 1.5 kohm now clears the kick within 20 ns} 2300 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 440 0 0 {name=rvar8 w=6e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 410 0 0 {name=lv0 lab=vdd}
C {lab_pin.sym} 400 470 0 0 {name=lv1 lab=vvar_tap7}
C {sg13g2_pr/rppd.sym} 550 440 0 0 {name=rvar7 w=6e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 550 410 0 0 {name=lv2 lab=vvar_tap7}
C {lab_pin.sym} 550 470 0 0 {name=lv3 lab=vvar_tap6}
C {sg13g2_pr/rppd.sym} 700 440 0 0 {name=rvar6 w=6e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 410 0 0 {name=lv4 lab=vvar_tap6}
C {lab_pin.sym} 700 470 0 0 {name=lv5 lab=vvar_low}
C {sg13g2_pr/rppd.sym} 850 440 0 0 {name=rvar5 w=6e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 410 0 0 {name=lv6 lab=vvar_low}
C {lab_pin.sym} 850 470 0 0 {name=lv7 lab=vvar_tap4}
C {sg13g2_pr/rppd.sym} 1000 440 0 0 {name=rvar4 w=6e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 410 0 0 {name=lv8 lab=vvar_tap4}
C {lab_pin.sym} 1000 470 0 0 {name=lv9 lab=vvar_tap3}
C {sg13g2_pr/rppd.sym} 1150 440 0 0 {name=rvar3 w=6e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 410 0 0 {name=lv10 lab=vvar_tap3}
C {lab_pin.sym} 1150 470 0 0 {name=lv11 lab=vvar_tap2}
C {sg13g2_pr/rppd.sym} 1300 440 0 0 {name=rvar2 w=6e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 410 0 0 {name=lv12 lab=vvar_tap2}
C {lab_pin.sym} 1300 470 0 0 {name=lv13 lab=vvar_tap1}
C {sg13g2_pr/rppd.sym} 1450 440 0 0 {name=rvar1 w=6e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1450 410 0 0 {name=lv14 lab=vvar_tap1}
C {lab_pin.sym} 1450 470 0 0 {name=lv15 lab=vss}
T {about 0.6 pF holds each gate bias against
the ripple coupled through the gates} 1760 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 440 0 0 {name=cvvar_low model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 410 0 0 {name=lv20 lab=vvar_low}
C {lab_pin.sym} 1700 470 0 0 {name=lv21 lab=vss}

T {vdd for the high gates through about 1.2 kohm, decoupled like the low tap,
so the gates' ripple does not reach vdd and the supply's is filtered above about 50 MHz.
the resistor is this low because the same vctrl step kicks vvar_high by 30 to 45 mV,
which decayed through one 10 kohm segment with a time constant near 35 ns} 500 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 640 0 0 {name=rvar_high w=4e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 610 0 0 {name=lv30 lab=vdd}
C {lab_pin.sym} 400 670 0 0 {name=lv31 lab=vvar_high}
C {sg13g2_pr/cap_cmim.sym} 1700 640 0 0 {name=cvvar_high model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 610 0 0 {name=lv32 lab=vvar_high}
C {lab_pin.sym} 1700 670 0 0 {name=lv33 lab=vss}

T {ring tail filter} 400 800 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 400 900 0 0 {name=rfilter_vbn w=0.5e-6 l=200e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 0 {name=lf0 lab=vring}
C {lab_pin.sym} 400 930 0 0 {name=lf1 lab=vbn_ring}
C {sg13g2_pr/cap_cmim.sym} 600 900 0 0 {name=cfilter_vbn1 model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=lf2 lab=vbn_ring}
C {lab_pin.sym} 600 930 0 0 {name=lf3 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 750 900 0 0 {name=cfilter_vbn2 model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 870 0 0 {name=lf4 lab=vbn_ring}
C {lab_pin.sym} 750 930 0 0 {name=lf5 lab=vss}
T {about 0.6 Mohm into 30 pF puts the corner near 9 kHz, so the diode's
flicker noise and the resistor's own noise stay below the loop bandwidth.
the tails' gate leakage, about 1 nA, holds vbn_ring 0.5 to 1 mV below vring.
two 100 um plates, about 0.02 mm2, because a larger resistor with less
capacitance adds more thermal noise} 850 880 0 0 0.2 0.2 {}

T {filter bypass at power-up} 400 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1160 0 0 {name=mbypass l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1130 0 0 {name=lt0 lab=vring}
C {lab_pin.sym} 480 1160 0 0 {name=lt1 lab=timer}
C {lab_pin.sym} 520 1190 0 0 {name=lt2 lab=vbn_ring}
C {lab_pin.sym} 520 1160 0 1 {name=lt3 lab=vss}
T {short and 2 um wide, so vbn_ring follows vring within the bias's own start.
it opens with vbn_ring at most 0.12 mV lower, about a hundredth of a band step} 560 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1160 0 0 {name=ctimer model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1130 0 0 {name=lt4 lab=vdd}
C {lab_pin.sym} 800 1190 0 0 {name=lt5 lab=timer}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1160 0 0 {name=mtimer_sink l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1130 0 0 {name=lt6 lab=timer}
C {lab_pin.sym} 980 1160 0 0 {name=lt7 lab=vbn}
C {lab_pin.sym} 1020 1190 0 0 {name=lt8 lab=vss}
C {lab_pin.sym} 1020 1160 0 1 {name=lt9 lab=vss}
T {5.4 pF from vdd lifts the bypass gate with the supply, and a sixteenth of a
unit on vbn, about 0.6 uA, pulls it down once the bias runs, so the bypass
opens slowly about 4 us later and most of its channel charge returns to vbn.
the gate falls toward vring, so at slow, cold corners it barely conducts, and
the logic's hold below carries vbn_ring there. the sink hangs on vbn rather than vbp
because rshunt on a gate's internal node loads the 10 uA vbp line enough to
move the bias in the oscillator decks, and vbn carries ten times the current} 1080 1140 0 0 0.2 0.2 {}

T {filter held closed through calibration} 400 1320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1420 0 0 {name=mhold l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1390 0 0 {name=lh0 lab=vring}
C {lab_pin.sym} 480 1420 0 0 {name=lh1 lab=hold}
C {lab_pin.sym} 520 1450 0 0 {name=lh2 lab=vbn_ring}
C {lab_pin.sym} 520 1420 0 1 {name=lh3 lab=vss}
T {the logic holds the filter closed from its reset until the loop is released,
with the whole supply on the gate, so vbn_ring reaches vring within 1 us of
a 10 ns supply ramp at every corner, and by the end of a 100 us ramp. 4 um
keeps the step at the release near 0.1 mV} 560 1480 0 0 0.2 0.2 {}
C {opin.sym} -300 -280 0 0 {name=p1 lab=vbn}
C {opin.sym} -300 -265 0 0 {name=p7 lab=vbn_ring}
C {opin.sym} -300 -250 0 0 {name=p2 lab=vbp}
C {opin.sym} -300 -240 0 0 {name=p5 lab=vvar_low}
C {opin.sym} -300 -230 0 0 {name=p6 lab=vvar_high}
C {ipin.sym} -300 -210 0 0 {name=p8 lab=hold}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -190 0 0 {name=p4 lab=vss}
