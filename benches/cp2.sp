* cp2 testbench: UP and DN currents across the vctrl window, their switching skew, the charge error of a lock pulse and the largest voltage of any lv device
.param up_level=0 dn_level=0 up_pulse=0 dn_pulse=0 flat=130p tune=0.5

* supply the pump and hold vctrl with an ideal source, whose current is the pump's output
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vtune vctrl 0 {tune}

* drive up and dn from ideal pulses with 20 ps edges, each through two inverters that end in the strength of the PFD's output stage
* The levels hold a pulse input high for the sweeps; the pulses start at 100 ps.
Vsu su 0 pwl(0 {up_level*vdd} 100p {up_level*vdd} 120p {(up_level+up_pulse)*vdd} {120p+flat} {(up_level+up_pulse)*vdd} {140p+flat} {up_level*vdd})
Vsd sd 0 pwl(0 {dn_level*vdd} 100p {dn_level*vdd} 120p {(dn_level+dn_pulse)*vdd} {120p+flat} {(dn_level+dn_pulse)*vdd} {140p+flat} {dn_level*vdd})
XPU1 sub su vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNU1 sub su vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XPU2 up sub vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XNU2 up sub vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XPD1 sdb sd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XND1 sdb sd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XPD2 dn sdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XND2 dn sdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xdut up dn en vctrl vdd vss cp2

.control
setplot const
let supply = @vdd[dc]
let half = supply/2
let window_bottom_v = 0.3
let window_top_v = supply-0.35
let window_middle_v = (window_bottom_v+window_top_v)/2
print window_bottom_v window_top_v

* sweep vctrl across the window with both pulse inputs held high, and again with only up high
* With dn low the DN source runs into the dump node, which then leaves vctrl, but the UP current does not depend on
* that node, so the second sweep gives I_UP and the difference of the two gives I_DN at every point.
alterparam up_level = 1
alterparam dn_level = 0
reset
dc Vtune $&window_bottom_v $&window_top_v 10m
let up_only = vtune#branch
setplot const
let up_sweep = dc1.up_only
alterparam dn_level = 1
reset
dc Vtune $&window_bottom_v $&window_top_v 10m

* take the mismatch as the largest |I_UP - I_DN| over their mean at any point of the window
let net = vtune#branch
let mean = const.up_sweep-net/2
let mismatch = 100*abs(net)/mean
let worst = vecmax(mismatch)
set mismatch_worst = "$&worst"

* take both currents with vctrl at the middle of the window
alterparam tune = $&window_middle_v
alterparam dn_level = 0
reset
op
let value = vtune#branch
set up_middle = "$&value"
alterparam dn_level = 1
reset
op
let value = $up_middle - vtune#branch
set dn_middle = "$&value"
alterparam up_level = 0
alterparam dn_level = 0
destroy all

* run UP alone and DN alone with vctrl mid-window, then pulses of both together at the bottom, middle and top of the window
* Each switching delay runs from the input's half-vdd crossing to the output current's crossing of half its
* mid-window value, on both edges; skew_ps is the larger of the rising and falling differences, UP minus DN. The
* pulses that run alone last 300 ps at half height at the source, so that the driver chain passes them at every
* corner, which it does not below pulse_min_ps. A joint pulse lasts 250 ps; its charge over the mean mid-window
* current is the static phase error that the pump alone would hold, positive when UP delivers more. Every run
* starts from its operating point.
let current = ($up_middle+$dn_middle)/2
set lv_worst = 0
set shortest = 0
set longest = 200p
foreach run 1 2 3 4 5 6 7 8 9 10 11
  alterparam up_pulse = 1
  alterparam dn_pulse = 1
  alterparam flat = 230p
  alterparam tune = $&window_middle_v
  let step = 0.5p
  if $run = 1
    alterparam dn_pulse = 0
    alterparam flat = 280p
    let step = 0.25p
  end
  if $run = 2
    alterparam up_pulse = 0
    alterparam flat = 280p
    let step = 0.25p
  end
  if $run = 3
    alterparam tune = $&window_bottom_v
  end
  if $run = 5
    alterparam tune = $&window_top_v
  end

  * halve the range of the shortest pulse that UP follows, one that delivers at least half of I_UP times its width
  if $run gt 5
    let trial = ($shortest+$longest)/2
    alterparam dn_pulse = 0
    alterparam flat = $&trial
  end
  reset
  tran $&step 900p

  * time both edges of the pulse that runs alone
  if $run = 1
    let output = vtune#branch
    let input = v(up)
    let threshold = $up_middle/2
  end
  if $run = 2
    let output = -vtune#branch
    let input = v(dn)
    let threshold = $dn_middle/2
  end
  if $run lt 3
    meas tran input_rise when input=$&half rise=1
    meas tran input_fall when input=$&half fall=1
    meas tran output_rise when output=$&threshold rise=1 td=$&input_rise
    meas tran output_fall when output=$&threshold fall=1 td=$&output_rise
    let rise = (output_rise-input_rise)*1e12
    let fall = (output_fall-input_fall)*1e12
  end
  if $run = 1
    set up_rise = "$&rise"
    set up_fall = "$&fall"
  end
  if $run = 2
    set dn_rise = "$&rise"
    set dn_fall = "$&fall"
  end

  * take the charge of each lock pulse
  if $run gt 2
    meas tran charge integ vtune#branch from=0 to=900p
  end
  if $run gt 2
    if $run lt 6
      let error = charge/const.current*1e12
      set lock$run = "$&error"
    end
  end
  if $run gt 5
    let followed = charge/($up_middle*(trial+20p))
    if followed > 0.5
      set longest = "$&trial"
    else
      set shortest = "$&trial"
    end
  end

  * keep the largest voltage across any two terminals of any lv device through every run
* levsize: lv_span_now xdut cp2
  let worst = $lv_worst
  if lv_span_now > worst
    set lv_worst = "$&lv_span_now"
  end
  destroy all
end

* print the figures
let mismatch_pct = $mismatch_worst
let iup_ua = $up_middle*1e6
let idn_ua = $dn_middle*1e6
let delay_up_rise_ps = $up_rise
let delay_up_fall_ps = $up_fall
let delay_dn_rise_ps = $dn_rise
let delay_dn_fall_ps = $dn_fall
let skew_rise_ps = delay_up_rise_ps-delay_dn_rise_ps
let skew_fall_ps = delay_up_fall_ps-delay_dn_fall_ps
let skew_ps = abs(skew_rise_ps)
if abs(skew_fall_ps) > skew_ps
  let skew_ps = abs(skew_fall_ps)
end
let lock_error_bottom_ps = $lock3
let lock_error_middle_ps = $lock4
let lock_error_top_ps = $lock5
let lock_error_ps = abs(lock_error_bottom_ps)
if abs(lock_error_middle_ps) > lock_error_ps
  let lock_error_ps = abs(lock_error_middle_ps)
end
if abs(lock_error_top_ps) > lock_error_ps
  let lock_error_ps = abs(lock_error_top_ps)
end
let lv_over_vdd_v = $lv_worst - supply
let pulse_min_ps = ($longest+20p)*1e12
print mismatch_pct iup_ua idn_ua
print delay_up_rise_ps delay_up_fall_ps delay_dn_rise_ps delay_dn_fall_ps skew_rise_ps skew_fall_ps skew_ps
print lock_error_bottom_ps lock_error_middle_ps lock_error_top_ps lock_error_ps pulse_min_ps lv_over_vdd_v

* print the equation count and the CPU time of the whole run, which this ngspice build can't report itself
rusage time
rusage equations
shell sh $ROOT/scripts/ngspice_cpu
.endc
.end
