Radmote bias start-up
.param tramp=1u

* supply ramp through its source impedance
vsup sup 0 pwl(0 0 {tramp} {vdd})
rsup sup vdd 10
vramp ramp 0 {tramp}

xbias vdd 0 ota cmp_hi cmp_lo th ok radmote_bias

* block inputs, one ammeter each
vm_ota lota ota 0
vm_hi lhi cmp_hi 0
vm_lo llo cmp_lo 0
vm_th lth th 0
xlota lota lota vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlhi lhi lhi vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xllo llo llo vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlth lth lth vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
cok ok 0 5f

.save v(vdd) v(ok) v(ramp) i(vsup) i(vm_ota) i(vm_hi) i(vm_lo) i(vm_th)
* Gear integration, because trapezoidal integration rings on the ammeter currents.
.option method=gear
.tran 20n {tramp+60u} 0 100n

.control
set wr_singlescale
set wr_vecnames
run
let ramp_end = v(ramp)[0]
echo "ramp_end_s = $&ramp_end"
let iref = i(vm_ota)
let iout = i(vm_ota) + i(vm_hi) + i(vm_lo) + i(vm_th)
let isup = -i(vsup)
wrdata startup.txt v(vdd) v(ok) iref iout isup
rusage all
.endc
.end
