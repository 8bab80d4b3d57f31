* cp1 testbench: UP and DN currents, pulsed gain, and the reach of the offset trim against what it must cancel
.param up_low=0 up_high=0 dn_low=0 dn_high=0 vtrim=0.6 t_rst=60p up_extra=0 dn_extra=0 shifts=0

* drive the pump with ideal pulses of t_rst at half height and hold cpout at VCM, so its average current is read directly
Vdd vdd 0 {vdd}
Vss vss 0 0
Vup up 0 pulse({up_low} {up_high} 100p 10p 10p {t_rst-10p+up_extra} 800p)
Vdn dn 0 pulse({dn_low} {dn_high} 100p 10p 10p {t_rst-10p+dn_extra} 800p)
Vtrim vint 0 {vtrim}
Vout cpout 0 0.6
Xdut up dn vint cpout vdd vss cp1

* report the temperature and the shifts parameter as nodes, so the control section can read them
Bcelsius celsius 0 v=temper
Bshifts shifts 0 v={shifts}

.control
* take t_rst from the supply and temperature of the corner (pfd bench, rounded)
op
let supply = v(vdd)
let hot = v(celsius) gt 76
let cold = v(celsius) lt -6
let width = 60p
if supply lt 1.14
  let width = 75p+15p*hot
end
if supply gt 1.26
  let width = 55p-15p*cold
end
let t_rst_ps = width*1e12
print t_rst_ps
set width = "$&width"
set supply = "$&supply"
let shifting = v(shifts)
set shifting = "$&shifting"

* measure each source with its switch held on, less the trim's current
let idle = i(vout)
set idle = "$&idle"
alterparam up_low = $supply
alterparam up_high = $supply
reset
op
let idle = $idle
let iup_ua = (i(vout)-idle)*1e6
set iup = "$&iup_ua"
print iup_ua
alterparam up_low = 0
alterparam up_high = 0
alterparam dn_low = $supply
alterparam dn_high = $supply
reset
op
let idle = $idle
let idn_ua = (idle-i(vout))*1e6
set idn = "$&idn_ua"
print idn_ua

* sweep vint across the integrator's output range with both switches off
let supply = $supply
let low = 0.1
let high = supply-0.1
set low = "$&low"
set high = "$&high"
alterparam dn_low = 0
alterparam dn_high = 0
reset
dc Vtrim $low $high 0.01
let idle_low = i(vout)[0]
let idle_high = i(vout)[length(i(vout))-1]
set idle_low = "$&idle_low"
set idle_high = "$&idle_high"
set sweep = "$curplot"

* run both pulses in lock at each end of the range, averaged over three whole cycles after three settle
alterparam up_high = $supply
alterparam dn_high = $supply
alterparam t_rst = $width
alterparam vtrim = $low
reset
tran 4p 5.7n
meas tran average avg i(vout) from=3.3n to=5.7n
let trim_low_ua = average*1e6
set trimlow = "$&trim_low_ua"
print trim_low_ua
* levsize: lv_span_now xdut cp1
set span_low = "$&lv_span_now"
alterparam vtrim = $high
reset
tran 4p 5.7n
meas tran average avg i(vout) from=3.3n to=5.7n
let trim_high_ua = average*1e6
set trimhigh = "$&trim_high_ua"
print trim_high_ua
* levsize: lv_span_now xdut cp1
set span_high = "$&lv_span_now"

* check the sense: the current out of cpout must fall as vint falls
let lower = $trimlow
let upper = $trimhigh
let trim_sense = 1
if lower gt upper
  let trim_sense = -1
end
print trim_sense

* take the reach as the smaller swing from the balance point, where the average current is zero
let trim_reach_ua = upper
if -lower lt upper
  let trim_reach_ua = -lower
end
set reach = "$&trim_reach_ua"

* find the balance point on the idle sweep, shifted by the pulses' own average
let idle_low = $idle_low
let idle_high = $idle_high
let gated = (lower*1e-6-idle_low+upper*1e-6-idle_high)/2
let target = -gated
set target = "$&target"
let gated_ua = gated*1e6
print gated_ua
setplot $sweep
meas dc vint_balance_v find v(vint) when i(vout)=$target
let slope = deriv(i(vout))
meas dc slope_at find slope at=$&vint_balance_v
let trim_gm_us = slope_at*1e6
print vint_balance_v trim_gm_us
set balance = "$&vint_balance_v"

* run both pulses at the balance point, where the average current should be near zero
alterparam vtrim = $balance
reset
op
let idle = i(vout)
set idle = "$&idle"
tran 4p 5.7n
meas tran average avg i(vout) from=3.3n to=5.7n
let balance_error_ua = average*1e6
meas tran drawn avg i(vdd) from=3.3n to=5.7n
let supply_ua = -drawn*1e6
print balance_error_ua supply_ua
set base = "$&average"
* levsize: lv_span_now xdut cp1
set span_balance = "$&lv_span_now"

* lengthen UP and then DN by 10 ps, averaged over the same three cycles, and take the change per ps of lead
alterparam up_extra = 10p
reset
tran 4p 5.7n
meas tran average avg i(vout) from=3.3n to=5.7n
let k_up_ua_per_ps = (average-$base)*1e6/10
set k_up = "$&k_up_ua_per_ps"
alterparam up_extra = 0
alterparam dn_extra = 10p
reset
tran 4p 5.7n
meas tran average avg i(vout) from=3.3n to=5.7n
let k_dn_ua_per_ps = (0-average+$base)*1e6/10
alterparam dn_extra = 0
reset
let k_up_ua_per_ps = $k_up
let k_pdcp_ua_per_ps = (k_up_ua_per_ps+k_dn_ua_per_ps)/2
let k_mismatch_pct = (k_up_ua_per_ps-k_dn_ua_per_ps)/k_pdcp_ua_per_ps*100
let k_ideal_ua_per_ps = ($iup + $idn)/2/800
print k_up_ua_per_ps k_dn_ua_per_ps k_mismatch_pct k_pdcp_ua_per_ps k_ideal_ua_per_ps

* time each side alone on its fourth pulse, from the input's half height to half of its current step at cpout
let half_supply = $supply/2
set half_supply = "$&half_supply"
let rising = $idle + $iup*0.5e-6
let falling = $idle - $idn*0.5e-6
set rising = "$&rising"
set falling = "$&falling"
alterparam dn_high = 0
reset
tran 1p 3.3n
meas tran input_on when v(up)=$half_supply rise=4
meas tran input_off when v(up)=$half_supply fall=4
meas tran output_on when i(vout)=$rising rise=1 td=2.5n
meas tran output_off when i(vout)=$rising fall=1 td=$&input_off
let up_on_ps = (output_on-input_on)*1e12
let up_off_ps = (output_off-input_off)*1e12
set up_on = "$&up_on_ps"
set up_off = "$&up_off_ps"
alterparam dn_high = $supply
alterparam up_high = 0
reset
tran 1p 3.3n
meas tran input_on when v(dn)=$half_supply rise=4
meas tran input_off when v(dn)=$half_supply fall=4
meas tran output_on when i(vout)=$falling fall=1 td=2.5n
meas tran output_off when i(vout)=$falling rise=1 td=$&input_off
let dn_on_ps = (output_on-input_on)*1e12
let dn_off_ps = (output_off-input_off)*1e12
let up_on_ps = $up_on
let up_off_ps = $up_off
let skew_on_ps = up_on_ps-dn_on_ps
let skew_off_ps = up_off_ps-dn_off_ps
print up_on_ps dn_on_ps skew_on_ps up_off_ps dn_off_ps skew_off_ps
alterparam up_high = $supply
reset

* take the largest voltage across two terminals of any lv device over the three runs in lock
let lv_span_v = $span_balance
if $span_low gt lv_span_v
  let lv_span_v = $span_low
end
if $span_high gt lv_span_v
  let lv_span_v = $span_high
end
let lv_over_vdd_mv = (lv_span_v-$supply)*1000
print lv_span_v lv_over_vdd_mv

* shift each device by one sigma of the kit's local variation and add up the squared changes of the average
* The mirror devices take delvto_mm (3.9 and 2.2 mV um), factuo_mm (0.5 and 0.33 % um) and dl_mm (2 nm), and rppd
* takes smm_rsh (1.5 % um). Switches, drivers, dumps, replicas and bias capacitors take delvto_mm alone, which moves
* their drop and timing most, to keep the run short. The width's 4 nm is left out.
* The pulsed parts are run in the transient, and the trim, which carries no pulse, in the operating point.
* An extracted netlist renumbers its devices, so sign-off runs with shifts = 0 and takes levsize's budget of 5 uA at 3 sigma,
* above the 3.5 to 4.5 uA of the shifts on the schematic and of a 40-sample Monte Carlo at tt.
let budget = (5e-6/3)^2
set variance = "$&budget"
if $shifting gt 0.5
  set variance = 0
  foreach device xmr xmp xmd
    let length = @n.xdut.{$device}.nsg13_lv_nmos[l]
    let area = @n.xdut.{$device}.nsg13_lv_nmos[w]*length*1e12
    let shift = 0.0039/sqrt(area)
    let factor = 1+0.005/sqrt(area)
    let longer = length+2n
    set shift = "$&shift"
    set factor = "$&factor"
    set longer = "$&longer"
    set length = "$&length"
    alter @n.xdut.{$device}.nsg13_lv_nmos[delvto] = $shift
    tran 4p 5.7n
    meas tran average avg i(vout) from=3.3n to=5.7n
    let base = $base
    let total = $variance+(average-base)^2
    set variance = "$&total"
    alter @n.xdut.{$device}.nsg13_lv_nmos[delvto] = 0
    alter @n.xdut.{$device}.nsg13_lv_nmos[factuo] = $factor
    tran 4p 5.7n
    meas tran average avg i(vout) from=3.3n to=5.7n
    let base = $base
    let total = $variance+(average-base)^2
    set variance = "$&total"
    alter @n.xdut.{$device}.nsg13_lv_nmos[factuo] = 1
    alter @n.xdut.{$device}.nsg13_lv_nmos[l] = $longer
    tran 4p 5.7n
    meas tran average avg i(vout) from=3.3n to=5.7n
    let base = $base
    let total = $variance+(average-base)^2
    set variance = "$&total"
    alter @n.xdut.{$device}.nsg13_lv_nmos[l] = $length
  end
  foreach device xpr xpu
    let length = @n.xdut.{$device}.nsg13_lv_pmos[l]
    let area = @n.xdut.{$device}.nsg13_lv_pmos[w]*length*1e12
    let shift = 0.0022/sqrt(area)
    let factor = 1+0.0033/sqrt(area)
    let longer = length+2n
    set shift = "$&shift"
    set factor = "$&factor"
    set longer = "$&longer"
    set length = "$&length"
    alter @n.xdut.{$device}.nsg13_lv_pmos[delvto] = $shift
    tran 4p 5.7n
    meas tran average avg i(vout) from=3.3n to=5.7n
    let base = $base
    let total = $variance+(average-base)^2
    set variance = "$&total"
    alter @n.xdut.{$device}.nsg13_lv_pmos[delvto] = 0
    alter @n.xdut.{$device}.nsg13_lv_pmos[factuo] = $factor
    tran 4p 5.7n
    meas tran average avg i(vout) from=3.3n to=5.7n
    let base = $base
    let total = $variance+(average-base)^2
    set variance = "$&total"
    alter @n.xdut.{$device}.nsg13_lv_pmos[factuo] = 1
    alter @n.xdut.{$device}.nsg13_lv_pmos[l] = $longer
    tran 4p 5.7n
    meas tran average avg i(vout) from=3.3n to=5.7n
    let base = $base
    let total = $variance+(average-base)^2
    set variance = "$&total"
    alter @n.xdut.{$device}.nsg13_lv_pmos[l] = $length
  end
  foreach device xrn xcn xsd xtn xjn xdd xin xun
    let area = @n.xdut.{$device}.nsg13_lv_nmos[w]*@n.xdut.{$device}.nsg13_lv_nmos[l]*1e12
    let shift = 0.0039/sqrt(area)
    set shift = "$&shift"
    alter @n.xdut.{$device}.nsg13_lv_nmos[delvto] = $shift
    tran 4p 5.7n
    meas tran average avg i(vout) from=3.3n to=5.7n
    let base = $base
    let total = $variance+(average-base)^2
    set variance = "$&total"
    alter @n.xdut.{$device}.nsg13_lv_nmos[delvto] = 0
  end
  foreach device xrp xcp xsu xtp xjp xdu xip xup
    let area = @n.xdut.{$device}.nsg13_lv_pmos[w]*@n.xdut.{$device}.nsg13_lv_pmos[l]*1e12
    let shift = 0.0022/sqrt(area)
    set shift = "$&shift"
    alter @n.xdut.{$device}.nsg13_lv_pmos[delvto] = $shift
    tran 4p 5.7n
    meas tran average avg i(vout) from=3.3n to=5.7n
    let base = $base
    let total = $variance+(average-base)^2
    set variance = "$&total"
    alter @n.xdut.{$device}.nsg13_lv_pmos[delvto] = 0
  end
  foreach device xr0
    let width = @n.xdut.{$device}.nr1[w]
    let narrower = width/(1+0.015/sqrt(width*@n.xdut.{$device}.nr1[l]*1e12))
    set width = "$&width"
    set narrower = "$&narrower"
    alter @n.xdut.{$device}.nr1[w] = $narrower
    tran 4p 5.7n
    meas tran average avg i(vout) from=3.3n to=5.7n
    let base = $base
    let total = $variance+(average-base)^2
    set variance = "$&total"
    alter @n.xdut.{$device}.nr1[w] = $width
  end
  foreach device xnt xnk
    let length = @n.xdut.{$device}.nsg13_lv_nmos[l]
    let area = @n.xdut.{$device}.nsg13_lv_nmos[w]*length*1e12
    let shift = 0.0039/sqrt(area)
    let factor = 1+0.005/sqrt(area)
    let longer = length+2n
    set shift = "$&shift"
    set factor = "$&factor"
    set longer = "$&longer"
    set length = "$&length"
    alter @n.xdut.{$device}.nsg13_lv_nmos[delvto] = $shift
    op
    let average = i(vout)
    let base = $idle
    let total = $variance+(average-base)^2
    set variance = "$&total"
    alter @n.xdut.{$device}.nsg13_lv_nmos[delvto] = 0
    alter @n.xdut.{$device}.nsg13_lv_nmos[factuo] = $factor
    op
    let average = i(vout)
    let base = $idle
    let total = $variance+(average-base)^2
    set variance = "$&total"
    alter @n.xdut.{$device}.nsg13_lv_nmos[factuo] = 1
    alter @n.xdut.{$device}.nsg13_lv_nmos[l] = $longer
    op
    let average = i(vout)
    let base = $idle
    let total = $variance+(average-base)^2
    set variance = "$&total"
    alter @n.xdut.{$device}.nsg13_lv_nmos[l] = $length
  end
  foreach device xpb xpt
    let length = @n.xdut.{$device}.nsg13_lv_pmos[l]
    let area = @n.xdut.{$device}.nsg13_lv_pmos[w]*length*1e12
    let shift = 0.0022/sqrt(area)
    let factor = 1+0.0033/sqrt(area)
    let longer = length+2n
    set shift = "$&shift"
    set factor = "$&factor"
    set longer = "$&longer"
    set length = "$&length"
    alter @n.xdut.{$device}.nsg13_lv_pmos[delvto] = $shift
    op
    let average = i(vout)
    let base = $idle
    let total = $variance+(average-base)^2
    set variance = "$&total"
    alter @n.xdut.{$device}.nsg13_lv_pmos[delvto] = 0
    alter @n.xdut.{$device}.nsg13_lv_pmos[factuo] = $factor
    op
    let average = i(vout)
    let base = $idle
    let total = $variance+(average-base)^2
    set variance = "$&total"
    alter @n.xdut.{$device}.nsg13_lv_pmos[factuo] = 1
    alter @n.xdut.{$device}.nsg13_lv_pmos[l] = $longer
    op
    let average = i(vout)
    let base = $idle
    let total = $variance+(average-base)^2
    set variance = "$&total"
    alter @n.xdut.{$device}.nsg13_lv_pmos[l] = $length
  end
  foreach device xr1 xr2
    let width = @n.xdut.{$device}.nr1[w]
    let narrower = width/(1+0.015/sqrt(width*@n.xdut.{$device}.nr1[l]*1e12))
    set width = "$&width"
    set narrower = "$&narrower"
    alter @n.xdut.{$device}.nr1[w] = $narrower
    op
    let average = i(vout)
    let base = $idle
    let total = $variance+(average-base)^2
    set variance = "$&total"
    alter @n.xdut.{$device}.nr1[w] = $width
  end
end
let variance = $variance
let imbalance_3sigma_ua = 3*sqrt(variance)*1e6
let pump = $iup
let dn_pump = $idn
if dn_pump gt pump
  let pump = dn_pump
end

* add the DLL's 5 ps residual on the pump and the OTA's offset of 3 x 2.4 mV over R1 of 1 kOhm
let dll_residual_ua = pump*5p/800p
let trim_need_ua = dll_residual_ua+imbalance_3sigma_ua+7.2
let trim_reach_ratio = $reach/trim_need_ua
let trim_reach_ua = $reach
print imbalance_3sigma_ua dll_residual_ua trim_need_ua trim_reach_ua trim_reach_ratio

* print the equation count and the CPU time of the whole run, which this ngspice build can't report itself
rusage equations
shell sh $ROOT/scripts/ngspice_cpu
.endc
.end
