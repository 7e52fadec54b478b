Radmote comparator noise estimate
* The window as it stands during the trim: integrator in reset as the source, both
* references on vref, clock low. Devices are silent in transient, so the preamps'
* input-referred noise from .noise is the estimate printed beside the trim residues.
Vsup vdd 0 {vdd}
Vrefs vref_src 0 {vref}
Rref vref_src vref 100
Vclk clk 0 0
Vsel sel_trim 0 {vdd}
Vrst rst 0 {vdd}
Vpkt pkt 0 0
Vpre pre 0 {vdd}
Vbota bot_a 0 0
Vbotb bot_b 0 0
Vt4 t4 0 {vdd}
Vt0 t0 0 0

Relec elec inm 50
Celec elec 0 2p
Xbias vdd 0 ib_ota ib_cmp_hi ib_cmp_lo ib_th bias_ok radmote_bias
Xcore vdd 0 vref inm out out rst pkt pre bot_a bot_b ib_ota radmote_core
* ac and noise input in series with the comparator inputs
Vprobe out out_w dc 0 ac 1
Xth vdd 0 vref th_hi th_lo ib_th radmote_threshold
Xhi vdd 0 vref out_w th_hi sel_trim clk t4 t0 t0 t0 t0 q_hi ib_cmp_hi radmote_comparator
Xlo vdd 0 vref out_w th_lo sel_trim clk t4 t0 t0 t0 t0 q_lo ib_cmp_lo radmote_comparator
Cq_hi q_hi 0 10f
Cq_lo q_lo 0 10f

.control
op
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
rusage all
.endc
.end
