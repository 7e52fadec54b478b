Radmote integrator loop stability, integration and reset

* supplies and bias
vdd vdd 0 {vdd}
vrefsrc vref_ideal 0 {vref}
rref vref_ideal vref 100
* real bias block; its other outputs see diode loads like the blocks they feed
xbias vdd 0 ib_ota ib_hi ib_lo ib_th bias_ok radmote_bias
xlhi ib_hi ib_hi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xllo ib_lo ib_lo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlth ib_th ib_th vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* controls, held for the small-signal runs
vrst rst 0 0
vpkt pkt 0 0
vpre pre 0 {vdd}
vbota bot_a 0 0
vbotb bot_b 0 0

* core
xcore vdd 0 vref inm out fb rst pkt pre bot_a bot_b ib_ota radmote_core

* electrode model, input current source at zero
relec inm elec 50
celec elec 0 2p
iin 0 elec 0

* stand-in for the two comparator inputs on out
ccmp_hi out 0 10f
ccmp_lo out 0 10f

* Tian probe, series voltage from out to fb and current into fb
vprobe out fb dc 0 ac 1
iprobe 0 fb dc 0 ac 0

* DC path for the operating point only
* At 1 TH it is open above 1 Hz against the 1 pF integrating capacitor.
lbias fb inm 1T

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* integration with rst = 0, then reset with rst = 1
op
let vddnow = v(vdd)
set vddlevel = $&vddnow
foreach mode 0 1
  * drop the last mode's plots, so that a failed analysis cannot leave old vectors
  destroy all
  if $mode = 1
    alter vrst dc = $vddlevel
  end
  op
  if $mode = 0
    let vdd_v = v(vdd)
    let tail_v = v(xcore.xota.tail)
    let ib_ota_v = v(ib_ota)
    echo "vdd_v = $&vdd_v"
    echo "tail_v = $&tail_v"
  end

  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 1 1g
  let tv = -v(out) / v(fb)
  set vplot = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1 1g
  let ti = -i(vprobe) / (i(vprobe) + 1)
  let tv = {$vplot}.tv
  set loopfile = loop_mode{$mode}.txt
  wrdata $loopfile tv ti
end
rusage all
.endc
.end
