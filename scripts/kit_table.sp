* kit figures for the cml_stage and pfd equations, one corner a run

* measure rppd of 1 um width at two lengths
Vra ra 0 1
XRa ra 0 0 rppd w=1u l=4u b=0
Vrb rb 0 1
XRb rb 0 0 rppd w=1u l=8u b=0

* bias npn13G2 at zero Vcb for Vbe and beta
Vcb1 qc1 0 {vcc-0.2}
Vbb1 qc1 qb1 0
XQv1 qc1 qb1 qe1 0 npn13G2 Nx=1 le=0.9u we=0.07u
Iqe1 qe1 0 100u
Vcb2 qc2 0 {vcc-0.2}
Vbb2 qc2 qb2 0
XQv2 qc2 qb2 qe2 0 npn13G2 Nx=1 le=0.9u we=0.07u
Iqe2 qe2 0 200u

* hold the emitters at AC ground with a large capacitor for the npn13G2 capacitances at 100 uA
Vcin cc1 0 dc {vcc-0.2} ac 0
Vbin cb1 0 dc {vcc-0.2} ac 1
XQc1 cc1 cb1 ce1 0 npn13G2 Nx=1 le=0.9u we=0.07u
Ice1 ce1 0 100u
Cce1 ce1 0 1u
Vcout cc2 0 dc {vcc-0.2} ac 1
Vbout cb2 0 dc {vcc-0.2} ac 0
XQc2 cc2 cb2 ce2 0 npn13G2 Nx=1 le=0.9u we=0.07u
Ice2 ce2 0 100u
Cce2 ce2 0 1u

* bias hv NMOS 20/1 diodes at 100 and 200 uA, and mirror the second into 2.2 V
Vmd md 0 {vcc}
Im1 md mg1 100u
XMn1 mg1 mg1 0 0 sg13_hv_nmos w=20u l=1u ng=2
Im2 md mg2 200u
XMn2 mg2 mg2 0 0 sg13_hv_nmos w=20u l=1u ng=2
Vmo mo 0 2.2
XMn3 mo mg2 0 0 sg13_hv_nmos w=20u l=1u ng=2

* drive cap_cmim of two sizes
Vka ka 0 dc 0 ac 1
XKa ka 0 cap_cmim w=7u l=7u
Vkb kb 0 dc 0 ac 1
XKb kb 0 cap_cmim w=14u l=14u

* drive the drains of off single-finger hv NMOS switches of 1 and 8 um at L = 0.6 um, gate and source at 0 V
Vsa sa 0 dc 0 ac 1
XSa sa 0 0 0 sg13_hv_nmos w=1u l=0.6u ng=1
Vsb sb 0 dc 0 ac 1
XSb sb 0 0 0 sg13_hv_nmos w=8u l=0.6u ng=1

* drive the diode-connected clamp that sits on every switch drain, at 0 V
Vsc sc 0 dc 0 ac 1
XSc sc sc 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1

* chain sg13_lv inverters of 1 um PMOS and 0.5 um NMOS at vdd, the last two at fan-outs of 1 and 4
.subckt lvinv a y vdd
XP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XN y a 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
Vlv lv 0 {vdd}
Vlin la 0 pulse(0 {vdd} 100p 30p 30p 370p 800p)
XL1 la lb lv lvinv
XL2 lb lc lv lvinv
XL3 lc ld lv lvinv
XL4 ld le lv lvinv
XL5 le lf lv lvinv
XL6 le lf lv lvinv
XL7 le lf lv lvinv
XL8 le lf lv lvinv

.control
* read the DC figures
op
let rppd_4u_ohm = -1/i(vra)
let rppd_8u_ohm = -1/i(vrb)
let npn_vbe_100u_v = v(qb1)-v(qe1)
let npn_vbe_200u_v = v(qb2)-v(qe2)
let npn_beta_200u = (200u-i(vbb2))/i(vbb2)
let hv_vgs_100u_v = v(mg1)
let hv_vgs_200u_v = v(mg2)
let hv_out_200u_a = -i(vmo)
print rppd_4u_ohm rppd_8u_ohm npn_vbe_100u_v npn_vbe_200u_v npn_beta_200u hv_vgs_100u_v hv_vgs_200u_v hv_out_200u_a

* read the capacitances at the input frequency
ac lin 1 1.25g 1.25g
let omega = 2*pi*1.25g
let npn_cbb_f = -imag(i(vbin))/omega
let npn_cbc_f = imag(i(vbout))/omega
let npn_ccc_f = -imag(i(vcout))/omega
let cmim_7u_f = -imag(i(vka))/omega
let cmim_14u_f = -imag(i(vkb))/omega
let hv_cdd_1u_f = -imag(i(vsa))/omega
let hv_cdd_8u_f = -imag(i(vsb))/omega
let hv_clamp_f = -imag(i(vsc))/omega
print npn_cbb_f npn_cbc_f npn_ccc_f cmim_7u_f cmim_14u_f hv_cdd_1u_f hv_cdd_8u_f hv_clamp_f

* time the fan-out-of-1 and fan-out-of-4 stages, rising and falling edges averaged
tran 1p 1n
let half = @vlv[dc]/2
meas tran fo1_rise trig v(lc) val=$&half fall=1 targ v(ld) val=$&half rise=1
meas tran fo1_fall trig v(lc) val=$&half rise=1 targ v(ld) val=$&half fall=1
meas tran fo4_rise trig v(ld) val=$&half fall=1 targ v(le) val=$&half rise=1
meas tran fo4_fall trig v(ld) val=$&half rise=1 targ v(le) val=$&half fall=1
let lv_fo1_s = (fo1_rise+fo1_fall)/2
let lv_fo4_s = (fo4_rise+fo4_fall)/2
print lv_fo1_s lv_fo4_s

* print the equation count and the CPU time of the whole run, which this ngspice build can't report itself
rusage time
rusage equations
shell sh $ROOT/scripts/ngspice_cpu
.endc
.end
