* vcdl reference deck: every code and vctrl point in a run of its own, to check the stepped vcdl testbench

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
* A gate that is on sits 0.7 V below vcc, as in the vcdl testbench.
.param bit0=0 bit1=0 bit2=0 bit3=0 tune=0.3
Vg0 g0 0 {bit0*(vcc-0.7)}
Vg1 g1 0 {bit1*(vcc-0.7)}
Vg2 g2 0 {bit2*(vcc-0.7)}
Vg3 g3 0 {bit3*(vcc-0.7)}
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

* take the window from the core supply, so it follows the corner
let supply = @vdd[dc]
let window_bottom = 0.3
let window_top = supply-0.35
set ends = ( bottom top bottom2 top2 )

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

  * settle from the balanced start, then measure over 3 cycles
  * Codes 11 to 15 settle longer, because at ss_hot_low, where the line runs past 1.35 periods, they need up to 10 cycles to come within 0.5 ps of their 12-cycle delay.
  let settle = 6
  if $code > 10
    let settle = 10
  end
  let tstop = period*(settle+3)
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

    destroy all
  end
end

* print the equation count and the CPU time of the whole run, which this ngspice build can't report itself
rusage time
rusage equations
shell sh $ROOT/scripts/ngspice_cpu
.endc
.end
