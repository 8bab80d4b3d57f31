* cml_stage testbench for swing, stage delay, V_CE and tail current at 1.25 GHz

* supply the bench, and the measured stage from rails of its own
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vccm vccm 0 {vcc}
Vssm vssm 0 0

* bias every tail from the reference cell
Xbias vbn vcc vss bias

* drive the input at full CML level, 800 ps period
Vinp a0p 0 pulse({vcc-0.38} {vcc} 0 40p 40p 360p 800p)
Vinn a0n 0 pulse({vcc} {vcc-0.38} 0 40p 40p 360p 800p)

* chain a shaper, a driver, the measured stage and its load stage
X1 a0p a0n a1p a1n vbn vcc vss cml_stage
X2 a1p a1n a2p a2n vbn vcc vss cml_stage
X3 a2p a2n a3p a3n vbn vccm vssm cml_stage
X4 a3p a3n a4p a4n vbn vcc vss cml_stage

* load every output with a cap_cmim
XC1p a1p vss cap_cmim w=7u l=7u
XC1n a1n vss cap_cmim w=7u l=7u
XC2p a2p vss cap_cmim w=7u l=7u
XC2n a2n vss cap_cmim w=7u l=7u
XC3p a3p vss cap_cmim w=7u l=7u
XC3n a3n vss cap_cmim w=7u l=7u
XC4p a4p vss cap_cmim w=7u l=7u
XC4n a4n vss cap_cmim w=7u l=7u

* hang emitter followers on the measured outputs, sunk by mirrors of the bias branch
XQfp vcc a3p fp vss npn13G2 Nx=1 le=0.9u we=0.07u
XMfp fp vbn fpd vss sg13_hv_nmos w=20u l=1u ng=2
XRfp fpd vss vss rppd w=1u l=1.5u b=0
XQfn vcc a3n fn vss npn13G2 Nx=1 le=0.9u we=0.07u
XMfn fn vbn fnd vss sg13_hv_nmos w=20u l=1u ng=2
XRfn fnd vss vss rppd w=1u l=1.5u b=0

* start the operating point near the held level, because the kit's HBT can fail to converge from zero
.nodeset v(vbn)=1.2
.nodeset v(a1p)={vcc-0.38} v(a2p)={vcc-0.38} v(a3p)={vcc-0.38} v(a4p)={vcc-0.38}
.nodeset v(a1n)={vcc} v(a2n)={vcc} v(a3n)={vcc} v(a4n)={vcc}
.nodeset v(fp)={vcc-1.2} v(fn)={vcc-0.8}

.control
* count the run in input cycles, kept in the const plot so that every analysis sees them
setplot const
let period = 800p
let settle = 6
let cycles = 8
let tstop = period*cycles
let tstart = period*settle

* hold the input at full level
op
let swing_v = abs(v(a3p)-v(a3n))
let tail_ua = i(vssm)*1e6
print swing_v tail_ua

* run whole cycles, starting from the held level
tran 1p $&tstop 0 5p
let din = v(a2p)-v(a2n)
let dout = v(a3p)-v(a3n)

* average rising and falling crossings, because the held start leaves a slow thermal offset
meas tran rise_in when din=0 rise=1 td=$&tstart
meas tran rise_out when dout=0 rise=1 td=$&rise_in
meas tran fall_in when din=0 fall=1 td=$&tstart
meas tran fall_out when dout=0 fall=1 td=$&fall_in
let delay_ps = (rise_out-rise_in+fall_out-fall_in)/2*1e12

* take the larger follower V_CE over the whole run, (a + b + |a - b|)/2 at each point
let vce_fp = v(vcc)-v(fp)
let vce_fn = v(vcc)-v(fn)
let vce_both = (vce_fp+vce_fn+abs(vce_fp-vce_fn))/2
meas tran vce_peak max vce_both
let vce_max_v = vce_peak
print delay_ps vce_max_v

* take the largest |V_GS| or |V_GD| of every sg13_hv device in the cells over the run
set hv_gate_worst = 0
* levsize: hv_gate_now xbias bias
set hv_gate_worst = "$&hv_gate_now"
* levsize: hv_gate_now x1 cml_stage
let worst = $hv_gate_worst
if hv_gate_now > worst
  set hv_gate_worst = "$&hv_gate_now"
end
* levsize: hv_gate_now x2 cml_stage
let worst = $hv_gate_worst
if hv_gate_now > worst
  set hv_gate_worst = "$&hv_gate_now"
end
* levsize: hv_gate_now x3 cml_stage
let worst = $hv_gate_worst
if hv_gate_now > worst
  set hv_gate_worst = "$&hv_gate_now"
end
* levsize: hv_gate_now x4 cml_stage
let worst = $hv_gate_worst
if hv_gate_now > worst
  set hv_gate_worst = "$&hv_gate_now"
end
let hv_gate_max_v = $hv_gate_worst
print hv_gate_max_v

* print the equation count and the CPU time of the whole run, which this ngspice build can't report itself
rusage time
rusage equations
shell sh $ROOT/scripts/ngspice_cpu
.endc
.end
