* vcdl testbench: delay at every code with vctrl at both ends of its window, Kv inside each end, and the largest V_CE and hv gate voltage through every run and a code change

* supply the line
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vss vss 0 0

* bias every tail from the reference cell
Xbias vbn vcc vss bias

* shape ideal 1.25 GHz pulses into CML edges, starting at their midpoint so that every pair starts balanced
Vinp a0p 0 pwl(0 {vcc-0.19} 20p {vcc} 380p {vcc} 420p {vcc-0.38} 780p {vcc-0.38} 800p {vcc-0.19}) r=0
Vinn a0n 0 pwl(0 {vcc-0.19} 20p {vcc-0.38} 380p {vcc-0.38} 420p {vcc} 780p {vcc} 800p {vcc-0.19}) r=0
Xshape a0p a0n inp inn vbn vcc vss cml_stage

* set the switch gates and vctrl from parameters, which the control section alters for each run
* code_shift holds its rail 0.56 to 0.80 V below vcc (code_write bench), so a gate that is on sits 0.7 V below vcc here.
* The gate sources are PWL, so that the last run can step the code while the line runs.
.param bit0=0 bit1=0 bit2=0 bit3=0 tune=0.3
Vg0 g0 0 pwl(0 {bit0*(vcc-0.7)} 1 {bit0*(vcc-0.7)})
Vg1 g1 0 pwl(0 {bit1*(vcc-0.7)} 1 {bit1*(vcc-0.7)})
Vg2 g2 0 pwl(0 {bit2*(vcc-0.7)} 1 {bit2*(vcc-0.7)})
Vg3 g3 0 pwl(0 {bit3*(vcc-0.7)} 1 {bit3*(vcc-0.7)})
Vctrl vctrl 0 {tune}

* measure the line into the load of a converter's input stage
Xdut inp inn outp outn g0 g1 g2 g3 vctrl vbn vdd vcc vss vcdl
Xload outp outn loadp loadn vbn vcc vss cml_stage

* hold every differential node at its balance point for the operating point
* A sine input makes the operating point fail at -40 C, and the pseudo-transient fallback leaves the off switch drains near vcc.
.ic v(inp)={vcc-0.19} v(inn)={vcc-0.19} v(outp)={vcc-0.19} v(outn)={vcc-0.19} v(loadp)={vcc-0.19} v(loadn)={vcc-0.19}
.ic v(xdut.n1p)={vcc-0.19} v(xdut.n1n)={vcc-0.19} v(xdut.n2p)={vcc-0.19} v(xdut.n2n)={vcc-0.19}
.ic v(xdut.n3p)={vcc-0.19} v(xdut.n3n)={vcc-0.19} v(xdut.n4p)={vcc-0.19} v(xdut.n4n)={vcc-0.19}
.ic v(xdut.xs1.midp)={vcc-0.19} v(xdut.xs1.midn)={vcc-0.19} v(xdut.xs2.midp)={vcc-0.19} v(xdut.xs2.midn)={vcc-0.19}
.ic v(xdut.xs3.midp)={vcc-0.19} v(xdut.xs3.midn)={vcc-0.19} v(xdut.xs4.midp)={vcc-0.19} v(xdut.xs4.midn)={vcc-0.19}
.ic v(xdut.mixp)={vcc-0.19} v(xdut.mixn)={vcc-0.19}

* guide the bias nodes with nodesets only
* An .ic on them holds a guessed value through the operating point, and the line then drifts by 6 ps over 12 cycles at tt.
.nodeset v(vbn)=1.2 v(xdut.xmix.ee)={vcc-0.85} v(xdut.xmix.el)={vcc-0.85} v(xdut.xmix.cs)=0.9
.nodeset v(xdut.sctrl)=2.0 v(xdut.sref)=2.0 v(xdut.xsh.pbias)={vcc-1.5}

.control
* count every run in input cycles, kept in the const plot so that every analysis sees them
setplot const
let period = 800p
let kv_step_v = 0.05
print kv_step_v
set vce_worst = 0
set hv_gate_worst = 0

* take the window from the core supply, so it follows the corner
let supply = @vdd[dc]
let window_bottom = 0.3
let window_top = supply-0.35
set ends = ( bottom top bottom2 top2 )
set settles = ( 3 3 3 4 4 4 5 5 5 6 6 6 6 7 7 10 )

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  * split the code into its bits
  let level0 = $code - 2*floor($code/2)
  let level1 = floor($code/2) - 2*floor($code/4)
  let level2 = floor($code/4) - 2*floor($code/8)
  let level3 = floor($code/8)
  alterparam bit0 = $&level0
  alterparam bit1 = $&level1
  alterparam bit2 = $&level2
  alterparam bit3 = $&level3

  * settle from the balanced start, then measure one rising and one falling edge, which leave the line within 2 cycles
  * Each code settles for the cycles that brought it within 0.5 ps of its 12-cycle delay at every corner in a study of the extracted line; ss_hot_low sets them all.
  let slot = $code+1
  let settle = $settles[$&slot]
  let tstop = period*(settle+2)
  let tstart = period*settle

  * take both window ends, and the Kv points inside them at codes 0, 8 and 15
  set points = ( 1 2 )
  if $code = 0 | $code = 8 | $code = 15
    set points = ( 1 2 3 4 )
  end
  foreach point $points
    let level = window_bottom
    if $point = 2
      let level = window_top
    end
    if $point = 3
      let level = window_bottom+kv_step_v
    end
    if $point = 4
      let level = window_top-kv_step_v
    end
    set end = $ends[$point]
    alterparam tune = $&level
    reset
    tran 1p $&tstop 0 10p

    * follow one edge through the line stage by stage, each step shorter than a period
    let din = v(inp)-v(inn)
    let d1 = v(xdut.n1p)-v(xdut.n1n)
    let d2 = v(xdut.n2p)-v(xdut.n2n)
    let d3 = v(xdut.n3p)-v(xdut.n3n)
    let dout = v(outp)-v(outn)
    meas tran rise_in when din=0 rise=1 td=$&tstart
    meas tran rise_1 when d1=0 rise=1 td=$&rise_in
    meas tran rise_2 when d2=0 rise=1 td=$&rise_1
    meas tran rise_3 when d3=0 rise=1 td=$&rise_2
    meas tran rise_out when dout=0 rise=1 td=$&rise_3
    meas tran fall_in when din=0 fall=1 td=$&tstart
    meas tran fall_1 when d1=0 fall=1 td=$&fall_in
    meas tran fall_2 when d2=0 fall=1 td=$&fall_1
    meas tran fall_3 when d3=0 fall=1 td=$&fall_2
    meas tran fall_out when dout=0 fall=1 td=$&fall_3

    * average the rising and falling edges
    let delay = (rise_out-rise_in+fall_out-fall_in)/2*1e12
    echo "delay_c{$code}_{$end}_ps = $&delay"

    * show that the off switch drains sit near 0 V at code 0
    if $code = 0
      meas tran drain_off avg v(xdut.xs2.xkop.s3) from=$&tstart
      echo "drain_off_{$end}_v = $&drain_off"
    end

    * keep the largest V_CE of every npn13G2 through every run
* levsize: vce_now xdut vcdl
    let worst = $vce_worst
    if vce_now > worst
      set vce_worst = "$&vce_now"
    end

    * keep the largest |V_GS| or |V_GD| of every sg13_hv device through every run
* levsize: hv_gate_now xdut vcdl
    let worst = $hv_gate_worst
    if hv_gate_now > worst
      set hv_gate_worst = "$&hv_gate_now"
    end
    destroy all
  end
end

* step the code 0, 15, 0, 7, 8 while the line runs, two cycles each after 4 settling cycles, with vctrl at the bottom
* The delays of this run are not taken, because the line needs more cycles than this to settle after a code change.
let gate_on = @vcc[dc]-0.7
let edge = 50p
set steps0 = ( 0 0 )
set steps1 = ( 0 0 )
set steps2 = ( 0 0 )
set steps3 = ( 0 0 )
let last0 = 0
let last1 = 0
let last2 = 0
let last3 = 0
let index = 0
foreach code 15 0 7 8
  let written = period*(4+2*index)
  let done = written+edge
  let level0 = ($code - 2*floor($code/2))*gate_on
  let level1 = (floor($code/2) - 2*floor($code/4))*gate_on
  let level2 = (floor($code/4) - 2*floor($code/8))*gate_on
  let level3 = floor($code/8)*gate_on
  set steps0 = ( $steps0 $&written $&last0 $&done $&level0 )
  set steps1 = ( $steps1 $&written $&last1 $&done $&level1 )
  set steps2 = ( $steps2 $&written $&last2 $&done $&level2 )
  set steps3 = ( $steps3 $&written $&last3 $&done $&level3 )
  let last0 = level0
  let last1 = level1
  let last2 = level2
  let last3 = level3
  let index = index+1
end
alterparam bit0 = 0
alterparam bit1 = 0
alterparam bit2 = 0
alterparam bit3 = 0
alterparam tune = $&window_bottom
reset
alter @vg0[pwl] = [ $steps0 ]
alter @vg1[pwl] = [ $steps1 ]
alter @vg2[pwl] = [ $steps2 ]
alter @vg3[pwl] = [ $steps3 ]
let tstop = period*(4+2*4)
tran 1p $&tstop 0 10p
* levsize: vce_now xdut vcdl
let worst = $vce_worst
if vce_now > worst
  set vce_worst = "$&vce_now"
end
* levsize: hv_gate_now xdut vcdl
let worst = $hv_gate_worst
if hv_gate_now > worst
  set hv_gate_worst = "$&hv_gate_now"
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
