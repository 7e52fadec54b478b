Radmote integrator loop stability, integration and reset
.include cells/radmote_window.spice

* supplies and bias
vdd vdd 0 {vdd}
vrefsrc vref_ideal 0 {vref}
rref vref_ideal vref 100
xbias vdd 0 ib_ota ib_hi ib_lo ib_th bias_ok radmote_bias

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

* window on out
* Its clock is held low, so both preamps load out as they do between decisions.
vclk clk_src 0 0
rclk clk_src clk 100
vsel sel_trim 0 0
vcode1 code1 0 {vdd}
vcode0 code0 0 0
xwin vdd 0 vref out clk sel_trim code1 code0 code0 code0 code0 code1 code0 code0 code0 code0
+ ib_hi ib_lo ib_th cmp_hi cmp_lo radmote_window

* tail saturation voltage
* A copy of the OTA's tail unit at the tail's own gate voltage gives its Vdsat.
* Devices inside the core are renumbered in its extracted netlist, so the copy sits
* here, where its name holds on both netlists.
xtailcopy tailcopy ib_ota vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vtailcopy tailcopy 0 {0.5*vdd}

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
    let tail_vdsat_v = abs(@m.xtailcopy.msky130_fd_pr__pfet_01v8[vdsat])
    echo "vdd_v = $&vdd_v"
    echo "tail_v = $&tail_v"
    echo "tail_vdsat_v = $&tail_vdsat_v"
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
