* code_shift testbench for write times, rail drop and device voltages through power-up and code writes

* ramp the supplies in the order that the parameters give, then write every bit at once
.param vcc_at=0 vdd_at=200n start=0 edge=20p ramp=100n
Vcc vcc 0 dc {vcc} pwl(0 0 {vcc_at} 0 {vcc_at+ramp} {vcc})
Vdd vdd 0 dc {vdd} pwl(0 0 {vdd_at} 0 {vdd_at+ramp} {vdd})
Vss vss 0 0
Vword word 0 dc 1 pwl(0 {start} 400n {start} {400n+edge} {1-start} 440n {1-start} {440n+edge} {start})
Bc0 code0 0 v=v(vdd)*v(word)
Bc1 code1 0 v=v(vdd)*v(word)
Bc2 code2 0 v=v(vdd)*v(word)
Bc3 code3 0 v=v(vdd)*v(word)
Xdut code0 code1 code2 code3 hv0 hv1 hv2 hv3 vdd vcc vss code_shift

* load each bit with the gates of its 18 switches (8 um x 0.6 um each for bit 3) and the extracted wiring of its g net
XS0 vss hv0 vss vss sg13_hv_nmos w=18u l=0.6u ng=18
XS1 vss hv1 vss vss sg13_hv_nmos w=36u l=0.6u ng=18
XS2 vss hv2 vss vss sg13_hv_nmos w=72u l=0.6u ng=18
XS3 vss hv3 vss vss sg13_hv_nmos w=144u l=0.6u ng=18
Cw0 hv0 vss 138f
Cw1 hv1 vss 204f
Cw2 hv2 vss 225f
Cw3 hv3 vss 228f

.control
* start every run from zero supplies, because the operating point of the extracted rail diode fails at ss_hot_low and ff_cold_high
let vdd_v = @vdd[dc]
set vdd_held = "$&vdd_v"
set drop_worst = 10
set up_worst = 0
set down_worst = 0
set hv_gate_worst = 0
set lv_worst = 0
set undershoot_worst = 0

* run vcc first with the code low (order 1), then vdd first with the code high (order 2)
foreach order 1 2
  if $order = 2
    alterparam vcc_at=200n
    alterparam vdd_at=0
    alterparam start=1
    reset
  end
  tran 2p 480n 0 50p

  * time both writes from the input crossing vdd/2 to bit 3 within 10 % of its final level
  let half = $vdd_held/2
  meas tran high avg v(hv3) from=438n to=439n
  meas tran low avg v(hv3) from=478n to=479n
  if $order = 2
    meas tran high avg v(hv3) from=478n to=479n
    meas tran low avg v(hv3) from=438n to=439n
  end
  let near_high = low+0.9*(high-low)
  let near_low = low+0.1*(high-low)
  meas tran first_in when v(code3)=half cross=1 from=399n
  meas tran second_in when v(code3)=half cross=1 from=439n
  if $order = 1
    meas tran up_out when v(hv3)=near_high cross=last from=400n to=439n
    meas tran down_out when v(hv3)=near_low cross=last from=440n to=479n
    let up_ps = (up_out-first_in)*1e12
    let down_ps = (down_out-second_in)*1e12
  else
    meas tran down_out when v(hv3)=near_low cross=last from=400n to=439n
    meas tran up_out when v(hv3)=near_high cross=last from=440n to=479n
    let up_ps = (up_out-second_in)*1e12
    let down_ps = (down_out-first_in)*1e12
  end
  echo "write_order_{$order}: up_ps = $&up_ps down_ps = $&down_ps"
  if up_ps > $up_worst
    set up_worst = "$&up_ps"
  end
  if down_ps > $down_worst
    set down_worst = "$&down_ps"
  end

  * take the rail's drop once both supplies have finished their ramps, held and through the writes
  let drop = v(vcc)-v(xdut.vrail)
  meas tran drop_held avg drop from=380n to=399n
  echo "rail_drop_order_{$order}_v = $&drop_held"
  meas tran drop_least min drop from=300n
  if drop_least < $drop_worst
    set drop_worst = "$&drop_least"
  end

  * keep the deepest undershoot of every latch node, named bit by bit so that sign-off can rename them for the extracted cell
  let undershoot = 0
  meas tran node_least min v(xdut.xb0.nb)
  if -node_least > undershoot
    let undershoot = -node_least
  end
  meas tran node_least min v(xdut.xb0.na)
  if -node_least > undershoot
    let undershoot = -node_least
  end
  meas tran node_least min v(xdut.xb1.nb)
  if -node_least > undershoot
    let undershoot = -node_least
  end
  meas tran node_least min v(xdut.xb1.na)
  if -node_least > undershoot
    let undershoot = -node_least
  end
  meas tran node_least min v(xdut.xb2.nb)
  if -node_least > undershoot
    let undershoot = -node_least
  end
  meas tran node_least min v(xdut.xb2.na)
  if -node_least > undershoot
    let undershoot = -node_least
  end
  meas tran node_least min v(xdut.xb3.nb)
  if -node_least > undershoot
    let undershoot = -node_least
  end
  meas tran node_least min v(xdut.xb3.na)
  if -node_least > undershoot
    let undershoot = -node_least
  end
  if undershoot > $undershoot_worst
    set undershoot_worst = "$&undershoot"
  end

  * keep the largest voltage across any two terminals of the lv gate drivers and inverter
  let lv_now = vecmax(v(vdd))
  let lv_next = vecmax(abs(v(vdd)-v(code0)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(xdut.xb0.c)-v(code0)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(xdut.xb0.ga)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(xdut.xb0.ga)-v(vdd)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(xdut.xb0.c)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(xdut.xb0.c)-v(vdd)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(xdut.xb0.gd)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(xdut.xb0.gd)-v(vdd)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(xdut.xb0.ga)-v(code0)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(xdut.xb0.gd)-v(xdut.xb0.c)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(vdd)-v(code1)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(xdut.xb1.c)-v(code1)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(xdut.xb1.ga)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(xdut.xb1.ga)-v(vdd)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(xdut.xb1.c)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(xdut.xb1.c)-v(vdd)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(xdut.xb1.gd)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(xdut.xb1.gd)-v(vdd)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(xdut.xb1.ga)-v(code1)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(xdut.xb1.gd)-v(xdut.xb1.c)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(vdd)-v(code2)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(xdut.xb2.c)-v(code2)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(xdut.xb2.ga)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(xdut.xb2.ga)-v(vdd)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(xdut.xb2.c)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(xdut.xb2.c)-v(vdd)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(xdut.xb2.gd)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(xdut.xb2.gd)-v(vdd)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(xdut.xb2.ga)-v(code2)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(xdut.xb2.gd)-v(xdut.xb2.c)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(vdd)-v(code3)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(xdut.xb3.c)-v(code3)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(xdut.xb3.ga)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(xdut.xb3.ga)-v(vdd)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(xdut.xb3.c)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(xdut.xb3.c)-v(vdd)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(xdut.xb3.gd)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(xdut.xb3.gd)-v(vdd)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(xdut.xb3.ga)-v(code3)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  let lv_next = vecmax(abs(v(xdut.xb3.gd)-v(xdut.xb3.c)))
  let lv_now = (lv_now+lv_next+abs(lv_now-lv_next))/2
  if lv_now > $lv_worst
    set lv_worst = "$&lv_now"
  end

  * keep the largest |V_GS| or |V_GD| of every sg13_hv device
* levsize: hv_gate_now xdut code_shift
  if hv_gate_now > $hv_gate_worst
    set hv_gate_worst = "$&hv_gate_now"
  end
end

let write_up_ps = $up_worst
let write_down_ps = $down_worst
let rail_drop_min_v = $drop_worst
let hv_gate_max_v = $hv_gate_worst
let lv_max_v = $lv_worst
let lv_over_vdd_v = lv_max_v-$vdd_held
let latch_undershoot_v = $undershoot_worst
print write_up_ps write_down_ps rail_drop_min_v hv_gate_max_v lv_max_v lv_over_vdd_v latch_undershoot_v

* print the equation count and the CPU time of the whole run, which this ngspice build can't report itself
rusage time
rusage equations
shell sh $ROOT/scripts/ngspice_cpu
.endc
.end
