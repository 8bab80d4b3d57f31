* vcdl stepping study: every code stepped inside one run for each vctrl point, to compare with the vcdl testbench, which runs each code alone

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

* drive the switch gates from PWL sources, which the control section writes for each run, and vctrl from a parameter
* code_shift holds its rail 0.56 to 0.80 V below vcc (code_write bench), so a gate that is on sits 0.7 V below vcc here.
.param tune=0.3
Vg0 g0 0 pwl(0 0 1 0)
Vg1 g1 0 pwl(0 0 1 0)
Vg2 g2 0 pwl(0 0 1 0)
Vg3 g3 0 pwl(0 0 1 0)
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
let edge = 50p
let settle = 10
let slot = 3
let kv_step_v = 0.05
print kv_step_v

* take the window from the core supply, so it follows the corner, and the gate level from vcc
let supply = @vdd[dc]
let gate_on = @vcc[dc]-0.7
let window_bottom = 0.3
let window_top = supply-0.35
set ends = ( bottom top bottom2 top2 )

* step the codes in one run, the Kv codes first, one slot of three periods each after the settling periods
* Each code is written at the start of its slot and measured on the edges that enter the line one period later.
set codes = ( 0 8 15 1 2 3 4 5 6 7 9 10 11 12 13 14 )
set steps0 = ( 0 0 )
set steps1 = ( 0 0 )
set steps2 = ( 0 0 )
set steps3 = ( 0 0 )
let last0 = 0
let last1 = 0
let last2 = 0
let last3 = 0
let index = 0
foreach code $codes
  let written = period*(settle+slot*index)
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

* take both window ends over every code, and the Kv points inside them over the Kv codes alone
foreach point 1 2 3 4
  let level = window_bottom
  let count = 16
  if $point = 2
    let level = window_top
  end
  if $point = 3
    let level = window_bottom+kv_step_v
    let count = 3
  end
  if $point = 4
    let level = window_top-kv_step_v
    let count = 3
  end
  set end = $ends[$point]
  alterparam tune = $&level
  reset
  alter @vg0[pwl] = [ $steps0 ]
  alter @vg1[pwl] = [ $steps1 ]
  alter @vg2[pwl] = [ $steps2 ]
  alter @vg3[pwl] = [ $steps3 ]
  let tstop = period*(settle+slot*count+0.5)
  tran 1p $&tstop 0 10p

  * follow one edge through the line stage by stage, each step shorter than a period
  let din = v(inp)-v(inn)
  let d1 = v(xdut.n1p)-v(xdut.n1n)
  let d2 = v(xdut.n2p)-v(xdut.n2n)
  let d3 = v(xdut.n3p)-v(xdut.n3n)
  let dout = v(outp)-v(outn)
  let index = 0
  foreach code $codes
    if index < count
      let tstart = period*(settle+slot*index+1)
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
    end
    let index = index+1
  end

  * show that the off switch drains sit near 0 V at code 0
  let from = period*settle
  let to = period*(settle+slot)
  meas tran drain_off avg v(xdut.xs2.xkop.s3) from=$&from to=$&to
  echo "drain_off_{$end}_v = $&drain_off"

  destroy all
end

* print the equation count and the CPU time of the whole run, which this ngspice build can't report itself
rusage time
rusage equations
shell sh $ROOT/scripts/ngspice_cpu
.endc
.end
