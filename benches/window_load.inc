* Input load of radmote_window, for the conv bench's replica core
* Each comparator loads out and its bias input through its preamp alone: the lvt pair
* with its tail and bias diode, the resistor and capacitor loads, and the trim DAC at
* mid-scale (16 units a side). The latches and trim logic load neither, so they are left
* out, and the reference side of each pair sits on its threshold. tests/test_window_load.py
* holds every size to cells/radmote_comparator.spice.
.subckt radmote_preamp_load vdd vss in th ib
Xbias ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xtail src ib vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xpairi pa_i in src vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xpairr pa_r th src vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRi pa_i vss vss sky130_fd_pr__res_high_po w=0.35 l=550
XRr pa_r vss vss sky130_fd_pr__res_high_po w=0.35 l=550
XCi pa_i vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCr pa_r vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* trim DAC at mid-scale
* m is enough here, as the conv bench draws no mismatch
Xunit pa_i ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
Xunitr pa_r ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
.ends radmote_preamp_load

.subckt radmote_window_load vdd vss vref out ib_cmp_hi ib_cmp_lo ib_th
Xth vdd vss vref th_hi th_lo ib_th radmote_threshold
Xhi vdd vss out th_hi ib_cmp_hi radmote_preamp_load
Xlo vdd vss out th_lo ib_cmp_lo radmote_preamp_load
Cw_out out vss 10f
.ends radmote_window_load
