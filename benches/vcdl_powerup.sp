* vcdl power-up testbench: the largest V_CE and hv gate voltage of the line from zero supplies, with code_shift on its switch gates

* ramp vcc over 2 ns, then vdd over the next 2 ns
Vcc vcc 0 dc {vcc} pwl(0 0 2n {vcc})
Vdd vdd 0 dc {vdd} pwl(0 0 2n 0 4n {vdd})
Vss vss 0 0

* bias every tail from the reference cell
Xbias vbn vcc vss bias

* drive the line from a cml_stage fed with a 1.25 GHz CML clock of 0.4 V through 100 Ohm
Vphase phase 0 pulse(0 1 0 40p 40p 360p 800p)
Bclkp clkp 0 v=v(vcc)-0.4*v(phase)
Bclkn clkn 0 v=v(vcc)-0.4+0.4*v(phase)
Rclkp clkp a0p 100
Rclkn clkn a0n 100
Xshape a0p a0n inp inn vbn vcc vss cml_stage

* power up with code 0 and write code 15 at 12 ns while the line runs, or apply bit 3 as vdd rises (early=1)
* Each bit that stays off through the ramp is turned on while the line runs.
.param early=0
Vword word 0 pwl(0 0 12n 0 12.02n 1)
Bc0 code0 0 v=v(vdd)*v(word)
Bc1 code1 0 v=v(vdd)*v(word)
Bc2 code2 0 v=v(vdd)*v(word)
Bc3 code3 0 v=v(vdd)*(early+(1-early)*v(word))
Xcode code0 code1 code2 code3 g0 g1 g2 g3 vdd vcc vss code_shift

* hold vctrl at vdd/2 as the preset does
Bmid mid 0 v=v(vdd)/2
Rctrl mid vctrl 1k
Cctrl vctrl 0 1p

* load the line with a converter's input stage
Xdut inp inn outp outn g0 g1 g2 g3 vctrl vbn vdd vcc vss vcdl
Xload outp outn loadp loadn vbn vcc vss cml_stage
Cloadp outp 0 10f
Cloadn outn 0 10f

.control
set vce_worst = 0
set hv_gate_worst = 0
foreach early 0 1
  * run 4 ns past the write, or 5 ns past the end of the vdd ramp with bit 3 applied early
  * code_shift takes up to 2.1 ns to write a bit at ss_hot_low (code_write bench).
  alterparam early = $early
  reset
  let tstop = 16n-7n*$early
  tran 1p $&tstop 0 10p

  * show the level of the mixer's off drains just before they are turned on
  if $early = 0
    meas tran drain0 avg v(xdut.xmix.xkp.s0) from=11.5n to=12n
    meas tran drain3 avg v(xdut.xmix.xkp.s3) from=11.5n to=12n
  else
    meas tran drain0 avg v(xdut.xmix.xkp.s0) from=3.5n to=4n
    meas tran drain3 avg v(xdut.xmix.xkp.s3) from=3.5n to=4n
  end
  echo "drain_run_{$early}_bit0_v = $&drain0"
  echo "drain_run_{$early}_bit3_v = $&drain3"

  * keep the largest V_CE of the line and of the code rail's diode through the whole run
* levsize: vce_now xdut vcdl
  echo "vce_run_{$early}_line_v = $&vce_now"
  if vce_now > $vce_worst
    set vce_worst = "$&vce_now"
  end
* levsize: vce_now xcode code_shift
  if vce_now > $vce_worst
    set vce_worst = "$&vce_now"
  end

  * keep the largest |V_GS| or |V_GD| of every sg13_hv device of the line and the code path
* levsize: hv_gate_now xdut vcdl
  if hv_gate_now > $hv_gate_worst
    set hv_gate_worst = "$&hv_gate_now"
  end
* levsize: hv_gate_now xcode code_shift
  if hv_gate_now > $hv_gate_worst
    set hv_gate_worst = "$&hv_gate_now"
  end
  destroy all
end

let vce_max_v = $vce_worst
print vce_max_v
let hv_gate_max_v = $hv_gate_worst
print hv_gate_max_v

* print the equation count and the CPU time of the whole run, which this ngspice build can't report itself
rusage time
rusage equations
shell sh $ROOT/scripts/ngspice_cpu
.endc
.end
