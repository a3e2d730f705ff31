megaron-pipe OTA DC gain against output level
.include ../cells/ota.spice
.include ../cells/bias.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vd1 vdd vd1 0
vd2 vdd vd2 0
vd3 vdd vd3 0
vcm vcm 0 {vcm}
ib vddb ibias 20u
xbias ibias vbn vbnc vbp vbpc vcmx vddb 0 bias
vck1 ck1 0 0
vck1b ck1b 0 {vdd}
vck2 ck2 0 {vdd}
vck2b ck2b 0 0

vid vid 0 0
eip vip vcmx vid 0 0.5
ein vin vcmx vid 0 -0.5

x1 vip vin op1 on1 op1 on1 vcm vbn vbnc vbp vbpc ck1 ck1b ck2 ck2b ck2 vd1 0 ota
x2 vip vin op2 on2 op2 on2 vcm vbn vbnc vbp vbpc ck1 ck1b ck2 ck2b ck2 vd2 0 ota_s2
x3 vip vin op3 on3 op3 on3 vcm vbn vbnc vbp vbpc ck1 ck1b ck2 ck2b ck2 vd3 0 ota_lsb
* DC servo on each CMFB control node (DC analysis only)
ecm1 x1.cmc 0 vol='max(0.05, v(vbp) + 0.5*(v(op1)+v(on1)) - v(vcm))'
ecm2 x2.cmc 0 vol='max(0.05, v(vbp) + 0.5*(v(op2)+v(on2)) - v(vcm))'
ecm3 x3.cmc 0 vol='max(0.05, v(vbp) + 0.5*(v(op3)+v(on3)) - v(vcm))'
.nodeset v(vbp)={vdd-1.15} v(vbn)=0.68 v(vbnc)=1.1 v(vbpc)={vdd-1.45} v(vcmx)=0.2

.control
op
let itail_s1_ua = i(vd1)*1e6/2
let itail_s2_ua = i(vd2)*1e6/2
let itail_lsb_ua = i(vd3)*1e6/2
let vocm_s1_mv = ((v(op1)+v(on1))/2 - v(vcm))*1000
echo "itail_s1_ua = $&itail_s1_ua"
echo "itail_s2_ua = $&itail_s2_ua"
echo "itail_lsb_ua = $&itail_lsb_ua"
echo "vocm_s1_mv = $&vocm_s1_mv"
dc vid -0.6m 0.6m 1.5u
foreach s 1 2 3
  let vod = v(op$s) - v(on$s)
  let g = deriv(vod)
  meas dc gp15_$s find g when vod=0.3
  meas dc gn15_$s find g when vod=-0.3
  meas dc gp35_$s find g when vod=0.7
  meas dc gn35_$s find g when vod=-0.7
  meas dc g00_$s find g when vod=0
  let d15 = 20*log10(min(gp15_$s, gn15_$s))
  let d35 = 20*log10(min(gp35_$s, gn35_$s))
  let d00 = 20*log10(g00_$s)
  if $s = 1
    echo "gain_s1_015_db = $&d15"
    echo "gain_s1_035_db = $&d35"
    echo "gain_s1_0_db = $&d00"
  end
  if $s = 2
    echo "gain_s2_015_db = $&d15"
    echo "gain_s2_035_db = $&d35"
  end
  if $s = 3
    echo "gain_lsb_015_db = $&d15"
    echo "gain_lsb_035_db = $&d35"
  end
end
.endc
.end
