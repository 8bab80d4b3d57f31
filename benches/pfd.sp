* pfd testbench: UP and DN width in lock, and the sense of the first pulse after en is released at several phases
.param lag=1 release=300p

* supply the detector and load each output with one inverter
Vdd vdd 0 {vdd}
Vss vss 0 0
Xdut ref fb en up dn vdd vss pfd
XPL1 upb up vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNL1 upb up vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XPL2 dnb dn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNL2 dnb dn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* drive ideal 1.25 GHz clocks with 30 ps edges, the reference rising at 100 ps, the delayed clock lag periods later
Vref ref 0 pulse(0 {vdd} 100p 30p 30p 370p 800p)
Vfb fb 0 pulse(0 {vdd} {100p+lag*800p} 30p 30p 370p 800p)
Ven en 0 pwl(0 0 {release} 0 {release+30p} {vdd})

.control
setplot const
let period = 800p
let half = @vdd[dc]/2
let first_edge = 115p

* measure both pulses in lock, in the fourth cycle after a release in the first
alterparam lag = 1
alterparam release = 300p
reset
tran 5p 4.3n
let from = first_edge+3*period
meas tran up_rise when v(up)=$&half rise=1 td=$&from
meas tran up_fall when v(up)=$&half fall=1 td=$&up_rise
meas tran dn_rise when v(dn)=$&half rise=1 td=$&from
meas tran dn_fall when v(dn)=$&half fall=1 td=$&dn_rise
meas tran up_peak max v(up) from=$&from
meas tran dn_peak max v(dn) from=$&from
let t_rst_up_ps = (up_fall-up_rise)*1e12
let t_rst_dn_ps = (dn_fall-dn_rise)*1e12
let t_rst_ps = t_rst_up_ps
if t_rst_dn_ps gt t_rst_up_ps
  let t_rst_ps = t_rst_dn_ps
end
let up_peak_v = up_peak
let dn_peak_v = dn_peak
print t_rst_up_ps t_rst_dn_ps t_rst_ps up_peak_v dn_peak_v
destroy all

* release en at three phases after a reference edge, with the delayed clock at 0.6, 0.9, 1.1 and 1.4 periods
* The phase of 0.3 lies between the reference edge and the delayed edge for every lag below 1.3 periods.
* The sense is taken from whichever output crosses half of vdd first, so a missing pulse fails its measure.
set errors = 0

* count an output that never pulses as the later one, so a lost pulse shows as a wrong sense
let first_up = 1
let first_dn = 1
foreach lag 0.6 0.9 1.1 1.4
  foreach phase 0.3 0.7 0.95
    let release_at = first_edge+period+$phase*period
    let tstop = release_at+3*period
    alterparam lag = $lag
    alterparam release = $&release_at
    reset
    tran 5p $&tstop
    meas tran first_up when v(up)=$&half rise=1 td=$&release_at
    meas tran first_dn when v(dn)=$&half rise=1 td=$&release_at
    let up_first = first_up lt first_dn
    let wrong = 1-up_first
    if $lag lt 1
      let wrong = up_first
    end
    let silent = (first_up gt 0.5)*(first_dn gt 0.5)
    if silent gt 0.5
      let wrong = 1
    end
    let count = $errors+wrong
    set errors = "$&count"
    echo "sense_lag{$lag}_phase{$phase}_wrong = $&wrong"
    destroy all
  end
end
let first_sense_errors = $errors
print first_sense_errors

* print the equation count and the CPU time of the whole run, which this ngspice build can't report itself
rusage time
rusage equations
shell sh $ROOT/scripts/ngspice_cpu
.endc
.end
