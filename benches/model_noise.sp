Radmote noise estimates for the channel model
* Two static circuits in one operating point. The window's comparators take the core in
* reset as their source, as during the trim; a second core integrates, with its own bias,
* electrode and the window's input load on out. Devices are silent in transient, so these
* .noise figures are the model's estimates of the comparator and OTA noise.
.include benches/window_load.inc

Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd 2
Vrefs vref_src 0 {vref}
Rref vref_src vref 100

* Comparators, references on vref and trim codes at 16, each control through 1 kOhm
Vclk clk_src 0 0
Rclk clk_src clk 100
Vhigh high 0 {vdd}
Vlow low 0 0
Rsel high sel_trim 1k
Rrst high rst 1k
Roff low off 1k
Rpre high pre 1k
Rt4 high t4 1k

Relec elec inm 50
Celec elec 0 2p
Xbias vdd 0 ib_ota ib_cmp_hi ib_cmp_lo ib_th bias_ok radmote_bias
Xcore vdd 0 vref inm out out rst off pre off off ib_ota radmote_core
Vprobe out out_w dc 0 ac 1
Xth vdd 0 vref th_hi th_lo ib_th radmote_threshold
Xhi vdd 0 vref out_w th_hi sel_trim clk t4 off off off off q_hi ib_cmp_hi radmote_comparator
Xlo vdd 0 vref out_w th_lo sel_trim clk t4 off off off off q_lo ib_cmp_lo radmote_comparator
Cq_hi q_hi 0 10f
Cq_lo q_lo 0 10f

* Integrating core. The 1 TH inductor sets the operating point of inm and resonates with
* Cint near 0.16 Hz, below the sweep.
Iint 0 elec_i dc 0 ac 1
Relec_i elec_i inm_i 50
Celec_i elec_i 0 2p
Xbias_i vdd 0 ib_ota_i ib_hi_i ib_lo_i ib_th_i ok_i radmote_bias
Xcore_i vdd 0 vref inm_i out_i out_i off off pre off off ib_ota_i radmote_core
Lop out_i inm_i 1T
Xload_i vdd 0 vref out_i ib_hi_i ib_lo_i ib_th_i radmote_window_load

.control
op
let vth_hi = v(th_hi) - v(vref)
let vth_lo = v(vref) - v(th_lo)
echo "vth_hi_v = $&vth_hi"
echo "vth_lo_v = $&vth_lo"
let vref_level = v(vref)
echo "vref_v = $&vref_level"
ac lin 1 1k 1k
let hi_gain = abs(v(xhi.pa_i) - v(xhi.pa_r))
let lo_gain = abs(v(xlo.pa_i) - v(xlo.pa_r))
echo "hi_gain = $&hi_gain"
echo "lo_gain = $&lo_gain"
noise v(xhi.pa_i, xhi.pa_r) vprobe dec 10 10 1g
let hi_onoise = onoise_total
echo "hi_onoise_v = $&hi_onoise"
noise v(xlo.pa_i, xlo.pa_r) vprobe dec 10 10 1g
let lo_onoise = onoise_total
echo "lo_onoise_v = $&lo_onoise"
noise v(out_i) iint dec 10 10 1g
let ota_onoise = onoise_total
echo "ota_onoise_v = $&ota_onoise"
rusage all
.endc
.end
