* Four single cml_stage cells in cascade at growing load, second review case S1

* supply the chains
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vss vss 0 0
Xbias vbn vcc vss bias

* drive every chain at full CML level, 800 ps period
Vinp a0p 0 pulse({vcc-0.38} {vcc} 0 40p 40p 360p 800p)
Vinn a0n 0 pulse({vcc} {vcc-0.38} 0 40p 40p 360p 800p)

* build one chain for each load: a shaper, four loaded stages and an unloaded end stage
X0s a0p a0n c0n0p c0n0n vbn vcc vss cml_stage
X0n1 c0n0p c0n0n c0n1p c0n1n vbn vcc vss cml_stage
X0n2 c0n1p c0n1n c0n2p c0n2n vbn vcc vss cml_stage
X0n3 c0n2p c0n2n c0n3p c0n3n vbn vcc vss cml_stage
X0n4 c0n3p c0n3n c0n4p c0n4n vbn vcc vss cml_stage
X0e c0n4p c0n4n c0n5p c0n5n vbn vcc vss cml_stage
X1s a0p a0n c1n0p c1n0n vbn vcc vss cml_stage
X1n1 c1n0p c1n0n c1n1p c1n1n vbn vcc vss cml_stage
C1n1p c1n1p vss 100f
C1n1n c1n1n vss 100f
X1n2 c1n1p c1n1n c1n2p c1n2n vbn vcc vss cml_stage
C1n2p c1n2p vss 100f
C1n2n c1n2n vss 100f
X1n3 c1n2p c1n2n c1n3p c1n3n vbn vcc vss cml_stage
C1n3p c1n3p vss 100f
C1n3n c1n3n vss 100f
X1n4 c1n3p c1n3n c1n4p c1n4n vbn vcc vss cml_stage
C1n4p c1n4p vss 100f
C1n4n c1n4n vss 100f
X1e c1n4p c1n4n c1n5p c1n5n vbn vcc vss cml_stage
X2s a0p a0n c2n0p c2n0n vbn vcc vss cml_stage
X2n1 c2n0p c2n0n c2n1p c2n1n vbn vcc vss cml_stage
C2n1p c2n1p vss 150f
C2n1n c2n1n vss 150f
X2n2 c2n1p c2n1n c2n2p c2n2n vbn vcc vss cml_stage
C2n2p c2n2p vss 150f
C2n2n c2n2n vss 150f
X2n3 c2n2p c2n2n c2n3p c2n3n vbn vcc vss cml_stage
C2n3p c2n3p vss 150f
C2n3n c2n3n vss 150f
X2n4 c2n3p c2n3n c2n4p c2n4n vbn vcc vss cml_stage
C2n4p c2n4p vss 150f
C2n4n c2n4n vss 150f
X2e c2n4p c2n4n c2n5p c2n5n vbn vcc vss cml_stage
X3s a0p a0n c3n0p c3n0n vbn vcc vss cml_stage
X3n1 c3n0p c3n0n c3n1p c3n1n vbn vcc vss cml_stage
C3n1p c3n1p vss 200f
C3n1n c3n1n vss 200f
X3n2 c3n1p c3n1n c3n2p c3n2n vbn vcc vss cml_stage
C3n2p c3n2p vss 200f
C3n2n c3n2n vss 200f
X3n3 c3n2p c3n2n c3n3p c3n3n vbn vcc vss cml_stage
C3n3p c3n3p vss 200f
C3n3n c3n3n vss 200f
X3n4 c3n3p c3n3n c3n4p c3n4n vbn vcc vss cml_stage
C3n4p c3n4p vss 200f
C3n4n c3n4n vss 200f
X3e c3n4p c3n4n c3n5p c3n5n vbn vcc vss cml_stage
X4s a0p a0n c4n0p c4n0n vbn vcc vss cml_stage
X4n1 c4n0p c4n0n c4n1p c4n1n vbn vcc vss cml_stage
C4n1p c4n1p vss 225f
C4n1n c4n1n vss 225f
X4n2 c4n1p c4n1n c4n2p c4n2n vbn vcc vss cml_stage
C4n2p c4n2p vss 225f
C4n2n c4n2n vss 225f
X4n3 c4n2p c4n2n c4n3p c4n3n vbn vcc vss cml_stage
C4n3p c4n3p vss 225f
C4n3n c4n3n vss 225f
X4n4 c4n3p c4n3n c4n4p c4n4n vbn vcc vss cml_stage
C4n4p c4n4p vss 225f
C4n4n c4n4n vss 225f
X4e c4n4p c4n4n c4n5p c4n5n vbn vcc vss cml_stage

* start near the held level, because the kit's HBT can fail to converge from zero
.nodeset v(vbn)=1.2

.control
setplot const
let period = 800p
let settle = 8
let cycles = 10
let tstop = period*cycles
let tstart = period*settle

* run whole cycles and measure each chain after the settling cycles, its amplitude against the unloaded chain
tran 1p $&tstop 0 5p
let din0 = v(c0n0p)-v(c0n0n)
let dout0 = v(c0n4p)-v(c0n4n)
meas tran in0 when din0=0 rise=1 td=$&tstart
meas tran out0 when dout0=0 rise=1 td=$&in0
meas tran top0 max dout0 from=$&tstart to=$&tstop
meas tran bottom0 min dout0 from=$&tstart to=$&tstop
let delay_0f_ps = (out0-in0)*1e12
let amplitude_0f = (top0-bottom0)/(top0-bottom0)
print delay_0f_ps amplitude_0f
let din1 = v(c1n0p)-v(c1n0n)
let dout1 = v(c1n4p)-v(c1n4n)
meas tran in1 when din1=0 rise=1 td=$&tstart
meas tran out1 when dout1=0 rise=1 td=$&in1
meas tran top1 max dout1 from=$&tstart to=$&tstop
meas tran bottom1 min dout1 from=$&tstart to=$&tstop
let delay_100f_ps = (out1-in1)*1e12
let amplitude_100f = (top1-bottom1)/(top0-bottom0)
print delay_100f_ps amplitude_100f
let din2 = v(c2n0p)-v(c2n0n)
let dout2 = v(c2n4p)-v(c2n4n)
meas tran in2 when din2=0 rise=1 td=$&tstart
meas tran out2 when dout2=0 rise=1 td=$&in2
meas tran top2 max dout2 from=$&tstart to=$&tstop
meas tran bottom2 min dout2 from=$&tstart to=$&tstop
let delay_150f_ps = (out2-in2)*1e12
let amplitude_150f = (top2-bottom2)/(top0-bottom0)
print delay_150f_ps amplitude_150f
let din3 = v(c3n0p)-v(c3n0n)
let dout3 = v(c3n4p)-v(c3n4n)
meas tran in3 when din3=0 rise=1 td=$&tstart
meas tran out3 when dout3=0 rise=1 td=$&in3
meas tran top3 max dout3 from=$&tstart to=$&tstop
meas tran bottom3 min dout3 from=$&tstart to=$&tstop
let delay_200f_ps = (out3-in3)*1e12
let amplitude_200f = (top3-bottom3)/(top0-bottom0)
print delay_200f_ps amplitude_200f
let din4 = v(c4n0p)-v(c4n0n)
let dout4 = v(c4n4p)-v(c4n4n)
meas tran in4 when din4=0 rise=1 td=$&tstart
meas tran out4 when dout4=0 rise=1 td=$&in4
meas tran top4 max dout4 from=$&tstart to=$&tstop
meas tran bottom4 min dout4 from=$&tstart to=$&tstop
let delay_225f_ps = (out4-in4)*1e12
let amplitude_225f = (top4-bottom4)/(top0-bottom0)
print delay_225f_ps amplitude_225f

* take the largest |V_GS| or |V_GD| of every sg13_hv device in the cells over the run
set hv_gate_worst = 0
* levsize: hv_gate_now xbias bias
let worst = $hv_gate_worst
if hv_gate_now > worst
  set hv_gate_worst = "$&hv_gate_now"
end
* levsize: hv_gate_now x0s cml_stage
let worst = $hv_gate_worst
if hv_gate_now > worst
  set hv_gate_worst = "$&hv_gate_now"
end
* levsize: hv_gate_now x0n1 cml_stage
let worst = $hv_gate_worst
if hv_gate_now > worst
  set hv_gate_worst = "$&hv_gate_now"
end
* levsize: hv_gate_now x0n2 cml_stage
let worst = $hv_gate_worst
if hv_gate_now > worst
  set hv_gate_worst = "$&hv_gate_now"
end
* levsize: hv_gate_now x0n3 cml_stage
let worst = $hv_gate_worst
if hv_gate_now > worst
  set hv_gate_worst = "$&hv_gate_now"
end
* levsize: hv_gate_now x0n4 cml_stage
let worst = $hv_gate_worst
if hv_gate_now > worst
  set hv_gate_worst = "$&hv_gate_now"
end
* levsize: hv_gate_now x0e cml_stage
let worst = $hv_gate_worst
if hv_gate_now > worst
  set hv_gate_worst = "$&hv_gate_now"
end
* levsize: hv_gate_now x1s cml_stage
let worst = $hv_gate_worst
if hv_gate_now > worst
  set hv_gate_worst = "$&hv_gate_now"
end
* levsize: hv_gate_now x1n1 cml_stage
let worst = $hv_gate_worst
if hv_gate_now > worst
  set hv_gate_worst = "$&hv_gate_now"
end
* levsize: hv_gate_now x1n2 cml_stage
let worst = $hv_gate_worst
if hv_gate_now > worst
  set hv_gate_worst = "$&hv_gate_now"
end
* levsize: hv_gate_now x1n3 cml_stage
let worst = $hv_gate_worst
if hv_gate_now > worst
  set hv_gate_worst = "$&hv_gate_now"
end
* levsize: hv_gate_now x1n4 cml_stage
let worst = $hv_gate_worst
if hv_gate_now > worst
  set hv_gate_worst = "$&hv_gate_now"
end
* levsize: hv_gate_now x1e cml_stage
let worst = $hv_gate_worst
if hv_gate_now > worst
  set hv_gate_worst = "$&hv_gate_now"
end
* levsize: hv_gate_now x2s cml_stage
let worst = $hv_gate_worst
if hv_gate_now > worst
  set hv_gate_worst = "$&hv_gate_now"
end
* levsize: hv_gate_now x2n1 cml_stage
let worst = $hv_gate_worst
if hv_gate_now > worst
  set hv_gate_worst = "$&hv_gate_now"
end
* levsize: hv_gate_now x2n2 cml_stage
let worst = $hv_gate_worst
if hv_gate_now > worst
  set hv_gate_worst = "$&hv_gate_now"
end
* levsize: hv_gate_now x2n3 cml_stage
let worst = $hv_gate_worst
if hv_gate_now > worst
  set hv_gate_worst = "$&hv_gate_now"
end
* levsize: hv_gate_now x2n4 cml_stage
let worst = $hv_gate_worst
if hv_gate_now > worst
  set hv_gate_worst = "$&hv_gate_now"
end
* levsize: hv_gate_now x2e cml_stage
let worst = $hv_gate_worst
if hv_gate_now > worst
  set hv_gate_worst = "$&hv_gate_now"
end
* levsize: hv_gate_now x3s cml_stage
let worst = $hv_gate_worst
if hv_gate_now > worst
  set hv_gate_worst = "$&hv_gate_now"
end
* levsize: hv_gate_now x3n1 cml_stage
let worst = $hv_gate_worst
if hv_gate_now > worst
  set hv_gate_worst = "$&hv_gate_now"
end
* levsize: hv_gate_now x3n2 cml_stage
let worst = $hv_gate_worst
if hv_gate_now > worst
  set hv_gate_worst = "$&hv_gate_now"
end
* levsize: hv_gate_now x3n3 cml_stage
let worst = $hv_gate_worst
if hv_gate_now > worst
  set hv_gate_worst = "$&hv_gate_now"
end
* levsize: hv_gate_now x3n4 cml_stage
let worst = $hv_gate_worst
if hv_gate_now > worst
  set hv_gate_worst = "$&hv_gate_now"
end
* levsize: hv_gate_now x3e cml_stage
let worst = $hv_gate_worst
if hv_gate_now > worst
  set hv_gate_worst = "$&hv_gate_now"
end
* levsize: hv_gate_now x4s cml_stage
let worst = $hv_gate_worst
if hv_gate_now > worst
  set hv_gate_worst = "$&hv_gate_now"
end
* levsize: hv_gate_now x4n1 cml_stage
let worst = $hv_gate_worst
if hv_gate_now > worst
  set hv_gate_worst = "$&hv_gate_now"
end
* levsize: hv_gate_now x4n2 cml_stage
let worst = $hv_gate_worst
if hv_gate_now > worst
  set hv_gate_worst = "$&hv_gate_now"
end
* levsize: hv_gate_now x4n3 cml_stage
let worst = $hv_gate_worst
if hv_gate_now > worst
  set hv_gate_worst = "$&hv_gate_now"
end
* levsize: hv_gate_now x4n4 cml_stage
let worst = $hv_gate_worst
if hv_gate_now > worst
  set hv_gate_worst = "$&hv_gate_now"
end
* levsize: hv_gate_now x4e cml_stage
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
