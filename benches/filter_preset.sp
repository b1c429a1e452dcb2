* Filter preset settling from either rail

.option method=trap

* drive inverter
.subckt drive in out vdd vss
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* stimulus
* preset edge at 10 ns through an inverter, and vpre through its 2 kohm source impedance
Vpreset presetsrc 0 PULSE({vdd} 0 10n 100p 100p 1 2)
Xdrive presetsrc preset vdd vss drive
Vpre presetvoltage 0 0.85
Rlow presetvoltage vprelow 2000
Rhigh presetvoltage vprehigh 2000

* device under test
* one filter charged to each rail
Xlow vctrllow preset vprelow vdd vss filter
Xhigh vctrlhigh preset vprehigh vdd vss filter
.ic v(vctrllow)=0 v(xlow.zero)=0 v(vctrlhigh)={vdd} v(xhigh.zero)={vdd}

* measurements
.control
tran 1n 4.01u

* mark the time points more than 10 mV from vpre, on vctrl or on the plate behind the resistor
let point = vector(length(time))
let outside_low = abs(v(vctrllow) - 0.85) gt 0.01 or abs(v(xlow.zero) - 0.85) gt 0.01
let outside_high = abs(v(vctrlhigh) - 0.85) gt 0.01 or abs(v(xhigh.zero) - 0.85) gt 0.01
let last_low = vecmax(outside_low * point)
let last_high = vecmax(outside_high * point)

* stop where a filter is still outside at the end
if last_low ge length(time) - 1 or last_high ge length(time) - 1
  echo Error: the filter has not settled by the end of the run
end

* Settling ends at the first time point after the last one outside, without interpolation,
* so the figure moves in steps of up to 1 ns, the run's largest time step.
let preset_settle_us_from_low = (time[last_low + 1] - 10n) * 1e6
let preset_settle_us_from_high = (time[last_high + 1] - 10n) * 1e6

* take the error at the first time point after the sequencer's 256 cycles at 78.125 MHz
let release = vecmax((time lt 3.2868u) * point) + 1
let errors = vector(4)
let errors[0] = abs(v(vctrllow)[release] - 0.85)
let errors[1] = abs(v(xlow.zero)[release] - 0.85)
let errors[2] = abs(v(vctrlhigh)[release] - 0.85)
let errors[3] = abs(v(xhigh.zero)[release] - 0.85)
let preset_error_mv_at_release = vecmax(errors) * 1e3

print preset_settle_us_from_low preset_settle_us_from_high preset_error_mv_at_release
.endc
.end
