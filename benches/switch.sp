megaron-pipe switch bench: Ron of every stage switch against level
.include ../cells/switches.spice
.options method=gear

vdd vdd 0 {vdd}
ven en 0 pulse(0 {vdd} 10n 0.2n 0.2n 60n 100n)
venb enb 0 pulse({vdd} 0 10n 0.2n 0.2n 60n 100n)

* probes: the TG between A (held at the level) and Y (1 mV above)
.subckt pbsw EN ENB VDD lv=0.9 wn=1 wp=1 cw=4
va a 0 {lv}
vy y 0 {lv+1m}
x1 a y EN ENB VDD 0 bsw wn={wn} wp={wp} cw={cw}
.ends pbsw
.subckt pbsw2 EN ENB VDD lv=0.9 wn=1 wp=1 cw=4
va a 0 {lv}
vy y 0 {lv+1m}
vz z 0 {lv+1m}
x1 a y z EN ENB VDD 0 bsw2 wn={wn} wp={wp} cw={cw}
.ends pbsw2
* probe: plain TG pair, gates at the rails
.subckt ptg2 EN ENB VDD lv=0.9 wn=1 wp=1
va a 0 {lv}
vy y 0 {lv+1m}
vz z 0 {lv+1m}
x1 a y z EN ENB VDD 0 tg2 wn={wn} wp={wp}
.ends ptg2
* one device: nfet with gate at VDD; pfet with gate at VSS and its n-well on the level (VREFP)
.subckt pn VDD lv=0.35 w=1
va a 0 {lv}
vy y 0 {lv+1m}
xm a VDD y 0 sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends pn
.subckt pp lv=1.2 w=1
va a 0 {lv}
vy y 0 {lv+1m}
xm a 0 y a sky130_fd_pr__pfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends pp

* stage 1 sampling TG (bsw2): wn=5 wp=5 cw=8
xa1_1 en enb vdd pbsw2 lv=0.45 wn=5 wp=5 cw=8
xa1_2 en enb vdd pbsw2 lv=0.55 wn=5 wp=5 cw=8
xa1_3 en enb vdd pbsw2 lv=0.65 wn=5 wp=5 cw=8
xa1_4 en enb vdd pbsw2 lv=0.75 wn=5 wp=5 cw=8
xa1_5 en enb vdd pbsw2 lv=0.85 wn=5 wp=5 cw=8
xa1_6 en enb vdd pbsw2 lv=0.95 wn=5 wp=5 cw=8
xa1_7 en enb vdd pbsw2 lv=1.05 wn=5 wp=5 cw=8
xa1_8 en enb vdd pbsw2 lv=1.15 wn=5 wp=5 cw=8
xa1_9 en enb vdd pbsw2 lv=1.25 wn=5 wp=5 cw=8
* stage 1 feedback / VCM TG (bsw): wn=3 wp=3 cw=6
xb1_1 en enb vdd pbsw lv=0.45 wn=3 wp=3 cw=6
xb1_2 en enb vdd pbsw lv=0.55 wn=3 wp=3 cw=6
xb1_3 en enb vdd pbsw lv=0.65 wn=3 wp=3 cw=6
xb1_4 en enb vdd pbsw lv=0.75 wn=3 wp=3 cw=6
xb1_5 en enb vdd pbsw lv=0.85 wn=3 wp=3 cw=6
xb1_6 en enb vdd pbsw lv=0.95 wn=3 wp=3 cw=6
xb1_7 en enb vdd pbsw lv=1.05 wn=3 wp=3 cw=6
xb1_8 en enb vdd pbsw lv=1.15 wn=3 wp=3 cw=6
xb1_9 en enb vdd pbsw lv=1.25 wn=3 wp=3 cw=6
* stage 2 sampling TG, plain (tg2): wn=17 wp=17
xa2_1 en enb vdd ptg2 lv=0.450 wn=17 wp=17
xa2_2 en enb vdd ptg2 lv=0.475 wn=17 wp=17
xa2_3 en enb vdd ptg2 lv=0.500 wn=17 wp=17
xa2_4 en enb vdd ptg2 lv=0.525 wn=17 wp=17
xa2_5 en enb vdd ptg2 lv=0.550 wn=17 wp=17
xa2_6 en enb vdd ptg2 lv=0.575 wn=17 wp=17
xa2_7 en enb vdd ptg2 lv=0.600 wn=17 wp=17
xa2_8 en enb vdd ptg2 lv=0.625 wn=17 wp=17
xa2_9 en enb vdd ptg2 lv=0.650 wn=17 wp=17
xa2_10 en enb vdd ptg2 lv=0.675 wn=17 wp=17
xa2_11 en enb vdd ptg2 lv=0.700 wn=17 wp=17
xa2_12 en enb vdd ptg2 lv=0.725 wn=17 wp=17
xa2_13 en enb vdd ptg2 lv=0.750 wn=17 wp=17
xa2_14 en enb vdd ptg2 lv=0.775 wn=17 wp=17
xa2_15 en enb vdd ptg2 lv=0.800 wn=17 wp=17
xa2_16 en enb vdd ptg2 lv=0.825 wn=17 wp=17
xa2_17 en enb vdd ptg2 lv=0.850 wn=17 wp=17
xa2_18 en enb vdd ptg2 lv=0.875 wn=17 wp=17
xa2_19 en enb vdd ptg2 lv=0.900 wn=17 wp=17
xa2_20 en enb vdd ptg2 lv=0.925 wn=17 wp=17
xa2_21 en enb vdd ptg2 lv=0.950 wn=17 wp=17
xa2_22 en enb vdd ptg2 lv=0.975 wn=17 wp=17
xa2_23 en enb vdd ptg2 lv=1.000 wn=17 wp=17
xa2_24 en enb vdd ptg2 lv=1.025 wn=17 wp=17
xa2_25 en enb vdd ptg2 lv=1.050 wn=17 wp=17
xa2_26 en enb vdd ptg2 lv=1.075 wn=17 wp=17
xa2_27 en enb vdd ptg2 lv=1.100 wn=17 wp=17
xa2_28 en enb vdd ptg2 lv=1.125 wn=17 wp=17
xa2_29 en enb vdd ptg2 lv=1.150 wn=17 wp=17
xa2_30 en enb vdd ptg2 lv=1.175 wn=17 wp=17
xa2_31 en enb vdd ptg2 lv=1.200 wn=17 wp=17
xa2_32 en enb vdd ptg2 lv=1.225 wn=17 wp=17
xa2_33 en enb vdd ptg2 lv=1.250 wn=17 wp=17
* stage 2 feedback / VCM TG: wn=1.5 wp=1.5 cw=4.5
xb2_1 en enb vdd pbsw lv=0.45 wn=1.5 wp=1.5 cw=4.5
xb2_2 en enb vdd pbsw lv=0.55 wn=1.5 wp=1.5 cw=4.5
xb2_3 en enb vdd pbsw lv=0.65 wn=1.5 wp=1.5 cw=4.5
xb2_4 en enb vdd pbsw lv=0.75 wn=1.5 wp=1.5 cw=4.5
xb2_5 en enb vdd pbsw lv=0.85 wn=1.5 wp=1.5 cw=4.5
xb2_6 en enb vdd pbsw lv=0.95 wn=1.5 wp=1.5 cw=4.5
xb2_7 en enb vdd pbsw lv=1.05 wn=1.5 wp=1.5 cw=4.5
xb2_8 en enb vdd pbsw lv=1.15 wn=1.5 wp=1.5 cw=4.5
xb2_9 en enb vdd pbsw lv=1.25 wn=1.5 wp=1.5 cw=4.5
* stage_lsb sampling TG, plain (tg2): wn=7.5 wp=7.5
xa3_1 en enb vdd ptg2 lv=0.450 wn=7.5 wp=7.5
xa3_2 en enb vdd ptg2 lv=0.475 wn=7.5 wp=7.5
xa3_3 en enb vdd ptg2 lv=0.500 wn=7.5 wp=7.5
xa3_4 en enb vdd ptg2 lv=0.525 wn=7.5 wp=7.5
xa3_5 en enb vdd ptg2 lv=0.550 wn=7.5 wp=7.5
xa3_6 en enb vdd ptg2 lv=0.575 wn=7.5 wp=7.5
xa3_7 en enb vdd ptg2 lv=0.600 wn=7.5 wp=7.5
xa3_8 en enb vdd ptg2 lv=0.625 wn=7.5 wp=7.5
xa3_9 en enb vdd ptg2 lv=0.650 wn=7.5 wp=7.5
xa3_10 en enb vdd ptg2 lv=0.675 wn=7.5 wp=7.5
xa3_11 en enb vdd ptg2 lv=0.700 wn=7.5 wp=7.5
xa3_12 en enb vdd ptg2 lv=0.725 wn=7.5 wp=7.5
xa3_13 en enb vdd ptg2 lv=0.750 wn=7.5 wp=7.5
xa3_14 en enb vdd ptg2 lv=0.775 wn=7.5 wp=7.5
xa3_15 en enb vdd ptg2 lv=0.800 wn=7.5 wp=7.5
xa3_16 en enb vdd ptg2 lv=0.825 wn=7.5 wp=7.5
xa3_17 en enb vdd ptg2 lv=0.850 wn=7.5 wp=7.5
xa3_18 en enb vdd ptg2 lv=0.875 wn=7.5 wp=7.5
xa3_19 en enb vdd ptg2 lv=0.900 wn=7.5 wp=7.5
xa3_20 en enb vdd ptg2 lv=0.925 wn=7.5 wp=7.5
xa3_21 en enb vdd ptg2 lv=0.950 wn=7.5 wp=7.5
xa3_22 en enb vdd ptg2 lv=0.975 wn=7.5 wp=7.5
xa3_23 en enb vdd ptg2 lv=1.000 wn=7.5 wp=7.5
xa3_24 en enb vdd ptg2 lv=1.025 wn=7.5 wp=7.5
xa3_25 en enb vdd ptg2 lv=1.050 wn=7.5 wp=7.5
xa3_26 en enb vdd ptg2 lv=1.075 wn=7.5 wp=7.5
xa3_27 en enb vdd ptg2 lv=1.100 wn=7.5 wp=7.5
xa3_28 en enb vdd ptg2 lv=1.125 wn=7.5 wp=7.5
xa3_29 en enb vdd ptg2 lv=1.150 wn=7.5 wp=7.5
xa3_30 en enb vdd ptg2 lv=1.175 wn=7.5 wp=7.5
xa3_31 en enb vdd ptg2 lv=1.200 wn=7.5 wp=7.5
xa3_32 en enb vdd ptg2 lv=1.225 wn=7.5 wp=7.5
xa3_33 en enb vdd ptg2 lv=1.250 wn=7.5 wp=7.5
* stage_lsb feedback / VCM TG: wn=1 wp=1 cw=4
xb3_1 en enb vdd pbsw lv=0.45 wn=1 wp=1 cw=4
xb3_2 en enb vdd pbsw lv=0.55 wn=1 wp=1 cw=4
xb3_3 en enb vdd pbsw lv=0.65 wn=1 wp=1 cw=4
xb3_4 en enb vdd pbsw lv=0.75 wn=1 wp=1 cw=4
xb3_5 en enb vdd pbsw lv=0.85 wn=1 wp=1 cw=4
xb3_6 en enb vdd pbsw lv=0.95 wn=1 wp=1 cw=4
xb3_7 en enb vdd pbsw lv=1.05 wn=1 wp=1 cw=4
xb3_8 en enb vdd pbsw lv=1.15 wn=1 wp=1 cw=4
xb3_9 en enb vdd pbsw lv=1.25 wn=1 wp=1 cw=4
* reference switches of stages 1, 2, lsb: VREFP pfet 24/12/6 um, VREFN nfet 4/2/1 um
xp1 pp lv={vrefp} w=24
xp2 pp lv={vrefp} w=12
xp3 pp lv={vrefp} w=6
xn1 vdd pn lv={vrefn} w=4
xn2 vdd pn lv={vrefn} w=2
xn3 vdd pn lv={vrefn} w=1
* summing-node switches to VCMX: 8/1/0.5 um
xs1 vdd pn lv=0.35 w=8
xs2 vdd pn lv=0.35 w=1
xs3 vdd pn lv=0.35 w=0.5
* output resets at VCM (tg2): 8/8, 4.5/4.5, 2.5/2.5 um
xr1 en enb vdd ptg2 lv={vcm} wn=8 wp=8
xr2 en enb vdd ptg2 lv={vcm} wn=4.5 wp=4.5
xr3 en enb vdd ptg2 lv={vcm} wn=2.5 wp=2.5
* stress probe: stage-1 feedback bsw at VCM + 0.35 V, on from 10 to 70 ns; read on at 45 ns, off at 95 ns
vsa sa 0 {vcm+0.35}
vsy sy 0 {vcm+0.35}
xst sa sy en enb vdd 0 bsw wn=3 wp=3 cw=6

.control
tran 0.01n 100n 0 0.05n
meas tran ia1_1 find i(v.xa1_1.vy) at=40n
meas tran ia1_2 find i(v.xa1_2.vy) at=40n
meas tran ia1_3 find i(v.xa1_3.vy) at=40n
meas tran ia1_4 find i(v.xa1_4.vy) at=40n
meas tran ia1_5 find i(v.xa1_5.vy) at=40n
meas tran ia1_6 find i(v.xa1_6.vy) at=40n
meas tran ia1_7 find i(v.xa1_7.vy) at=40n
meas tran ia1_8 find i(v.xa1_8.vy) at=40n
meas tran ia1_9 find i(v.xa1_9.vy) at=40n
meas tran ib1_1 find i(v.xb1_1.vy) at=40n
meas tran ib1_2 find i(v.xb1_2.vy) at=40n
meas tran ib1_3 find i(v.xb1_3.vy) at=40n
meas tran ib1_4 find i(v.xb1_4.vy) at=40n
meas tran ib1_5 find i(v.xb1_5.vy) at=40n
meas tran ib1_6 find i(v.xb1_6.vy) at=40n
meas tran ib1_7 find i(v.xb1_7.vy) at=40n
meas tran ib1_8 find i(v.xb1_8.vy) at=40n
meas tran ib1_9 find i(v.xb1_9.vy) at=40n
meas tran ib2_1 find i(v.xb2_1.vy) at=40n
meas tran ib2_2 find i(v.xb2_2.vy) at=40n
meas tran ib2_3 find i(v.xb2_3.vy) at=40n
meas tran ib2_4 find i(v.xb2_4.vy) at=40n
meas tran ib2_5 find i(v.xb2_5.vy) at=40n
meas tran ib2_6 find i(v.xb2_6.vy) at=40n
meas tran ib2_7 find i(v.xb2_7.vy) at=40n
meas tran ib2_8 find i(v.xb2_8.vy) at=40n
meas tran ib2_9 find i(v.xb2_9.vy) at=40n
meas tran ib3_1 find i(v.xb3_1.vy) at=40n
meas tran ib3_2 find i(v.xb3_2.vy) at=40n
meas tran ib3_3 find i(v.xb3_3.vy) at=40n
meas tran ib3_4 find i(v.xb3_4.vy) at=40n
meas tran ib3_5 find i(v.xb3_5.vy) at=40n
meas tran ib3_6 find i(v.xb3_6.vy) at=40n
meas tran ib3_7 find i(v.xb3_7.vy) at=40n
meas tran ib3_8 find i(v.xb3_8.vy) at=40n
meas tran ib3_9 find i(v.xb3_9.vy) at=40n
meas tran ir1 find i(v.xr1.vy) at=40n
meas tran ir2 find i(v.xr2.vy) at=40n
meas tran ir3 find i(v.xr3.vy) at=40n
meas tran ip1 find i(v.xp1.vy) at=40n
meas tran ip2 find i(v.xp2.vy) at=40n
meas tran ip3 find i(v.xp3.vy) at=40n
meas tran in1 find i(v.xn1.vy) at=40n
meas tran in2 find i(v.xn2.vy) at=40n
meas tran in3 find i(v.xn3.vy) at=40n
meas tran is1 find i(v.xs1.vy) at=40n
meas tran is2 find i(v.xs2.vy) at=40n
meas tran is3 find i(v.xs3.vy) at=40n
compose ia1 values ( $&ia1_1 ) ( $&ia1_2 ) ( $&ia1_3 ) ( $&ia1_4 ) ( $&ia1_5 ) ( $&ia1_6 ) ( $&ia1_7 ) ( $&ia1_8 ) ( $&ia1_9 )
let ra1 = 1m/abs(ia1)
compose ib1 values ( $&ib1_1 ) ( $&ib1_2 ) ( $&ib1_3 ) ( $&ib1_4 ) ( $&ib1_5 ) ( $&ib1_6 ) ( $&ib1_7 ) ( $&ib1_8 ) ( $&ib1_9 )
let rb1 = 1m/abs(ib1)
compose ib2 values ( $&ib2_1 ) ( $&ib2_2 ) ( $&ib2_3 ) ( $&ib2_4 ) ( $&ib2_5 ) ( $&ib2_6 ) ( $&ib2_7 ) ( $&ib2_8 ) ( $&ib2_9 )
let rb2 = 1m/abs(ib2)
compose ib3 values ( $&ib3_1 ) ( $&ib3_2 ) ( $&ib3_3 ) ( $&ib3_4 ) ( $&ib3_5 ) ( $&ib3_6 ) ( $&ib3_7 ) ( $&ib3_8 ) ( $&ib3_9 )
let rb3 = 1m/abs(ib3)
* stress: every pair of terminals of every device of the probe bsw
let s1 = abs(v(xst.g)-v(sa))
let s2 = abs(v(xst.g)-v(sy))
let s3 = abs(v(xst.t)-v(vdd))
let s4 = abs(v(xst.t)-v(xst.g))
let s5 = abs(v(xst.g)-v(vdd))
let s6 = abs(v(xst.z)-v(xst.t))
let s7 = abs(v(xst.z)-v(xst.g))
let s8 = abs(v(en)-v(xst.z))
let s9 = abs(v(xst.z)-v(vdd))
let s10 = abs(v(en)-v(xst.b))
let s11 = abs(v(xst.z)-v(xst.b))
let s12 = abs(v(xst.g)-v(xst.b))
let s13 = abs(v(enb)-v(xst.b))
let s14 = abs(v(xst.b))
let s15 = abs(v(xst.b)-v(sa))
let s16 = abs(v(xst.g)-v(en))
let s17 = abs(v(enb)-v(sa))
let s18 = abs(v(enb)-v(sy))
let s19 = abs(v(en))
let speak = vecmax(s1)
let son = 0
let soff = 0
foreach s s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19
  meas tran pk max $s
  meas tran on find $s at=45n
  meas tran off find $s at=95n
  if pk > speak
    let speak = pk
  end
  if on > son
    let son = on
  end
  if off > soff
    let soff = off
  end
end
let stress = son
if soff > son
  let stress = soff
end

let ron_max = vecmax(ra1)
let ron_var = vecmax(ra1) - vecmin(ra1)
echo "ron_max_ohm = $&ron_max"
echo "ron_var_ohm = $&ron_var"
let rc = ron_max*0.5e-12*1e9
let rcv = ron_var*0.5e-12*1e9
echo "rc_ns = $&rc"
echo "rc_var_ns = $&rcv"
let rcs = rc
let rcvs = rcv
echo "rc_samp_ns = $&rcs"
echo "rc_var_samp_ns = $&rcvs"
let rb1 = vecmax(rb1)
let rb2 = vecmax(rb2)
let rb3 = vecmax(rb3)
let rp1 = 1m/abs(ip1)
let rp2 = 1m/abs(ip2)
let rp3 = 1m/abs(ip3)
let rn1 = 1m/abs(in1)
let rn2 = 1m/abs(in2)
let rn3 = 1m/abs(in3)
let rs1 = 1m/abs(is1)
let rs2 = 1m/abs(is2)
let rs3 = 1m/abs(is3)
let rcl = rb1*0.5e-3
let c2 = rb2*0.25e-3
let c3 = rb3*0.125e-3
let c4 = rp1*0.5e-3
let c5 = rp2*0.25e-3
let c6 = rp3*0.125e-3
let c7 = rn1*0.5e-3
let c8 = rn2*0.25e-3
let c9 = rn3*0.125e-3
foreach x c2 c3 c4 c5 c6 c7 c8 c9
  if $x > rcl
    let rcl = $x
  end
end
echo "rc_loop_ns = $&rcl"
let rcsum = rs1*1e-3
echo "rc_sum_ns = $&rcsum"
* stage-1 sampling path: both TGs of a side in parallel, in series with the summing switch, on Ca + Cb
let rcp = (vecmax(ra1)/2 + rs1)*1e-3
echo "rc_path_ns = $&rcp"
* plain sampling TGs: the largest Ron over the levels, and where
meas tran ia2_1 find i(v.xa2_1.vy) at=40n
meas tran ia2_2 find i(v.xa2_2.vy) at=40n
meas tran ia2_3 find i(v.xa2_3.vy) at=40n
meas tran ia2_4 find i(v.xa2_4.vy) at=40n
meas tran ia2_5 find i(v.xa2_5.vy) at=40n
meas tran ia2_6 find i(v.xa2_6.vy) at=40n
meas tran ia2_7 find i(v.xa2_7.vy) at=40n
meas tran ia2_8 find i(v.xa2_8.vy) at=40n
meas tran ia2_9 find i(v.xa2_9.vy) at=40n
meas tran ia2_10 find i(v.xa2_10.vy) at=40n
meas tran ia2_11 find i(v.xa2_11.vy) at=40n
meas tran ia2_12 find i(v.xa2_12.vy) at=40n
meas tran ia2_13 find i(v.xa2_13.vy) at=40n
meas tran ia2_14 find i(v.xa2_14.vy) at=40n
meas tran ia2_15 find i(v.xa2_15.vy) at=40n
meas tran ia2_16 find i(v.xa2_16.vy) at=40n
meas tran ia2_17 find i(v.xa2_17.vy) at=40n
meas tran ia2_18 find i(v.xa2_18.vy) at=40n
meas tran ia2_19 find i(v.xa2_19.vy) at=40n
meas tran ia2_20 find i(v.xa2_20.vy) at=40n
meas tran ia2_21 find i(v.xa2_21.vy) at=40n
meas tran ia2_22 find i(v.xa2_22.vy) at=40n
meas tran ia2_23 find i(v.xa2_23.vy) at=40n
meas tran ia2_24 find i(v.xa2_24.vy) at=40n
meas tran ia2_25 find i(v.xa2_25.vy) at=40n
meas tran ia2_26 find i(v.xa2_26.vy) at=40n
meas tran ia2_27 find i(v.xa2_27.vy) at=40n
meas tran ia2_28 find i(v.xa2_28.vy) at=40n
meas tran ia2_29 find i(v.xa2_29.vy) at=40n
meas tran ia2_30 find i(v.xa2_30.vy) at=40n
meas tran ia2_31 find i(v.xa2_31.vy) at=40n
meas tran ia2_32 find i(v.xa2_32.vy) at=40n
meas tran ia2_33 find i(v.xa2_33.vy) at=40n
meas tran ia3_1 find i(v.xa3_1.vy) at=40n
meas tran ia3_2 find i(v.xa3_2.vy) at=40n
meas tran ia3_3 find i(v.xa3_3.vy) at=40n
meas tran ia3_4 find i(v.xa3_4.vy) at=40n
meas tran ia3_5 find i(v.xa3_5.vy) at=40n
meas tran ia3_6 find i(v.xa3_6.vy) at=40n
meas tran ia3_7 find i(v.xa3_7.vy) at=40n
meas tran ia3_8 find i(v.xa3_8.vy) at=40n
meas tran ia3_9 find i(v.xa3_9.vy) at=40n
meas tran ia3_10 find i(v.xa3_10.vy) at=40n
meas tran ia3_11 find i(v.xa3_11.vy) at=40n
meas tran ia3_12 find i(v.xa3_12.vy) at=40n
meas tran ia3_13 find i(v.xa3_13.vy) at=40n
meas tran ia3_14 find i(v.xa3_14.vy) at=40n
meas tran ia3_15 find i(v.xa3_15.vy) at=40n
meas tran ia3_16 find i(v.xa3_16.vy) at=40n
meas tran ia3_17 find i(v.xa3_17.vy) at=40n
meas tran ia3_18 find i(v.xa3_18.vy) at=40n
meas tran ia3_19 find i(v.xa3_19.vy) at=40n
meas tran ia3_20 find i(v.xa3_20.vy) at=40n
meas tran ia3_21 find i(v.xa3_21.vy) at=40n
meas tran ia3_22 find i(v.xa3_22.vy) at=40n
meas tran ia3_23 find i(v.xa3_23.vy) at=40n
meas tran ia3_24 find i(v.xa3_24.vy) at=40n
meas tran ia3_25 find i(v.xa3_25.vy) at=40n
meas tran ia3_26 find i(v.xa3_26.vy) at=40n
meas tran ia3_27 find i(v.xa3_27.vy) at=40n
meas tran ia3_28 find i(v.xa3_28.vy) at=40n
meas tran ia3_29 find i(v.xa3_29.vy) at=40n
meas tran ia3_30 find i(v.xa3_30.vy) at=40n
meas tran ia3_31 find i(v.xa3_31.vy) at=40n
meas tran ia3_32 find i(v.xa3_32.vy) at=40n
meas tran ia3_33 find i(v.xa3_33.vy) at=40n
compose ia2 values ( $&ia2_1 ) ( $&ia2_2 ) ( $&ia2_3 ) ( $&ia2_4 ) ( $&ia2_5 ) ( $&ia2_6 ) ( $&ia2_7 ) ( $&ia2_8 ) ( $&ia2_9 ) ( $&ia2_10 ) ( $&ia2_11 ) ( $&ia2_12 ) ( $&ia2_13 ) ( $&ia2_14 ) ( $&ia2_15 ) ( $&ia2_16 ) ( $&ia2_17 ) ( $&ia2_18 ) ( $&ia2_19 ) ( $&ia2_20 ) ( $&ia2_21 ) ( $&ia2_22 ) ( $&ia2_23 ) ( $&ia2_24 ) ( $&ia2_25 ) ( $&ia2_26 ) ( $&ia2_27 ) ( $&ia2_28 ) ( $&ia2_29 ) ( $&ia2_30 ) ( $&ia2_31 ) ( $&ia2_32 ) ( $&ia2_33 )
let ra2 = 1m/abs(ia2)
let ra2m = vecmax(ra2)
compose ia3 values ( $&ia3_1 ) ( $&ia3_2 ) ( $&ia3_3 ) ( $&ia3_4 ) ( $&ia3_5 ) ( $&ia3_6 ) ( $&ia3_7 ) ( $&ia3_8 ) ( $&ia3_9 ) ( $&ia3_10 ) ( $&ia3_11 ) ( $&ia3_12 ) ( $&ia3_13 ) ( $&ia3_14 ) ( $&ia3_15 ) ( $&ia3_16 ) ( $&ia3_17 ) ( $&ia3_18 ) ( $&ia3_19 ) ( $&ia3_20 ) ( $&ia3_21 ) ( $&ia3_22 ) ( $&ia3_23 ) ( $&ia3_24 ) ( $&ia3_25 ) ( $&ia3_26 ) ( $&ia3_27 ) ( $&ia3_28 ) ( $&ia3_29 ) ( $&ia3_30 ) ( $&ia3_31 ) ( $&ia3_32 ) ( $&ia3_33 )
let ra3 = 1m/abs(ia3)
let ra3m = vecmax(ra3)
let lv2 = 0
let lv3 = 0
let k = 0
while k < 33
  if ra2[k] >= ra2m
    let lv2 = 0.45 + 0.025*k
  end
  if ra3[k] >= ra3m
    let lv3 = 0.45 + 0.025*k
  end
  let k = k + 1
end
let tau2 = ra2m*0.25e-3
let tau3 = ra3m*0.125e-3
let nt2 = 95/tau2
let nt3 = 95/tau3
echo "lv_samp2_v = $&lv2"
echo "lv_samp3_v = $&lv3"
echo "tau_samp2_ns = $&tau2"
echo "tau_samp3_ns = $&tau3"
echo "ntau_samp2 = $&nt2"
echo "ntau_samp3 = $&nt3"
* plain output resets at VCM, on the OTA's own output load
let rr1 = 1m/abs(ir1)
let rr2 = 1m/abs(ir2)
let rr3 = 1m/abs(ir3)
let nr1 = 95/(rr1*0.6e-3)
let nr2 = 95/(rr2*0.32e-3)
let nr3 = 95/(rr3*0.175e-3)
echo "ron_reset1_ohm = $&rr1"
echo "ron_reset2_ohm = $&rr2"
echo "ron_reset3_ohm = $&rr3"
echo "ntau_reset1 = $&nr1"
echo "ntau_reset2 = $&nr2"
echo "ntau_reset3 = $&nr3"
echo "ron_samp1_ohm = $&ron_max"
echo "ron_samp2_ohm = $&ra2m"
echo "ron_samp3_ohm = $&ra3m"
echo "ron_loop1_ohm = $&rb1"
echo "ron_loop2_ohm = $&rb2"
echo "ron_loop3_ohm = $&rb3"
echo "ron_vrefp1_ohm = $&rp1"
echo "ron_vrefp2_ohm = $&rp2"
echo "ron_vrefp3_ohm = $&rp3"
echo "ron_vrefn1_ohm = $&rn1"
echo "ron_vrefn2_ohm = $&rn2"
echo "ron_vrefn3_ohm = $&rn3"
echo "ron_sum1_ohm = $&rs1"
echo "ron_sum2_ohm = $&rs2"
echo "ron_sum3_ohm = $&rs3"
echo "stress_v = $&stress"
echo "stress_peak_v = $&speak"
.endc
.end
