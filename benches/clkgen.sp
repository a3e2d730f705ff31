clkgen bench: phase timing and edges on the ADC's loads
.include ../cells/clkgen.spice

.csparam pvdd={vdd}

vdd vdd 0 {vdd}
* clock from the board: 1 ns edges through two inverters of kit devices on their own supply
vclk_sup clk_sup 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 20n 1n 1n 99n 200n)
xclk1 clk_src clk_mid clk_sup board_inverter w=1
xclk2 clk_mid clk clk_sup board_inverter w=4
.include $ROOT/benches/board.spice
xdut clk p1 p1b p1e p1eb s1 p2 p2b p2e p2eb s2 vdd 0 clkgen
cp1 p1 0 1.5p
cp2 p2 0 1.5p
cp1b p1b 0 1.5p
cp2b p2b 0 1.5p
cp1e p1e 0 0.4p
cp2e p2e 0 0.4p
cp1eb p1eb 0 0.4p
cp2eb p2eb 0 0.4p
cs1 s1 0 0.3p
cs2 s2 0 0.25p

.control
set noaskquit
tran 10p 345n 0 50p
let h = pvdd/2
let lo = 0.1*pvdd
let hi = 0.9*pvdd
* CLK rise at 220 ns: phase 2 ends, phase 1 starts
meas tran ckr when v(clk)=$&h rise=1 td=210n
meas tran ef2 when v(p2e)=$&h fall=1 td=210n
meas tran pf2 when v(p2)=$&h fall=1 td=210n
meas tran bf2 when v(p2b)=$&h rise=1 td=210n
meas tran sr2 when v(s2)=$&h rise=1 td=210n
meas tran sf1 when v(s1)=$&h fall=1 td=210n
meas tran pr1 when v(p1)=$&h rise=1 td=210n
meas tran br1 when v(p1b)=$&h fall=1 td=210n
meas tran er1 when v(p1e)=$&h rise=1 td=210n
meas tran eb1 when v(p1eb)=$&h fall=1 td=210n
* CLK fall at 320 ns: phase 1 ends, phase 2 starts
meas tran ckf when v(clk)=$&h fall=1 td=310n
meas tran ef1 when v(p1e)=$&h fall=1 td=310n
meas tran pf1 when v(p1)=$&h fall=1 td=310n
meas tran bf1 when v(p1b)=$&h rise=1 td=310n
meas tran sr1 when v(s1)=$&h rise=1 td=310n
meas tran sf2 when v(s2)=$&h fall=1 td=310n
meas tran pr2 when v(p2)=$&h rise=1 td=310n
meas tran br2 when v(p2b)=$&h fall=1 td=310n
meas tran er2 when v(p2e)=$&h rise=1 td=310n
meas tran eb2 when v(p2eb)=$&h fall=1 td=310n

* end of phase x: the later of Px falling and PxB rising; start of phase y: the earliest of
* Py, PyE rising and PyB, PyEB falling
let end2 = pf2
if bf2 > pf2
  let end2 = bf2
end
let end1 = pf1
if bf1 > pf1
  let end1 = bf1
end
let st1 = pr1
if br1 < st1
  let st1 = br1
end
if er1 < st1
  let st1 = er1
end
if eb1 < st1
  let st1 = eb1
end
let st2 = pr2
if br2 < st2
  let st2 = br2
end
if er2 < st2
  let st2 = er2
end
if eb2 < st2
  let st2 = eb2
end
let nova = st1 - end2
let novb = st2 - end1
let t_nov_ns = 1e9*nova
if novb < nova
  let t_nov_ns = 1e9*novb
end
let ea = pf2 - ef2
let eb = pf1 - ef1
let t_early_ns = 1e9*ea
if eb < ea
  let t_early_ns = 1e9*eb
end
let sa = sr2 - ef2
let sb = sr1 - ef1
let t_strobe_ns = 1e9*sa
if sb < sa
  let t_strobe_ns = 1e9*sb
end
let qa = pr1 - sr2
let qb = pr2 - sr1
let t_s2p_ns = 1e9*qa
if qb < qa
  let t_s2p_ns = 1e9*qb
end
let da = pr1 - ckr
let db = pr2 - ckf
let t_dead_ns = 1e9*da
if db > da
  let t_dead_ns = 1e9*db
end
let fa = sf1 - ckr
let fb = sf2 - ckf
let t_sfall_ns = 1e9*fa
if fb > fa
  let t_sfall_ns = 1e9*fb
end
let ka = abs(bf2 - pf2)
let kb = abs(bf1 - pf1)
let kc = abs(br1 - pr1)
let kd = abs(br2 - pr2)
let t_skew_ns = 1e9*ka
if kb*1e9 > t_skew_ns
  let t_skew_ns = 1e9*kb
end
if kc*1e9 > t_skew_ns
  let t_skew_ns = 1e9*kc
end
if kd*1e9 > t_skew_ns
  let t_skew_ns = 1e9*kd
end
echo "t_nov_ns = $&t_nov_ns"
echo "t_early_ns = $&t_early_ns"
echo "t_strobe_ns = $&t_strobe_ns"
echo "t_s2p_ns = $&t_s2p_ns"
echo "t_dead_ns = $&t_dead_ns"
echo "t_sfall_ns = $&t_sfall_ns"
echo "t_skew_ns = $&t_skew_ns"

* 10-90 % edges over both transitions (window 200..345 ns)
let tep = 0
foreach node p1 p1b p2 p2b
  meas tran trr trig v($node) val=$&lo rise=1 td=200n targ v($node) val=$&hi rise=1 td=200n
  meas tran tff trig v($node) val=$&hi fall=1 td=200n targ v($node) val=$&lo fall=1 td=200n
  if trr > tep
    let tep = trr
  end
  if tff > tep
    let tep = tff
  end
end
let tee = 0
foreach node p1e p1eb p2e p2eb
  meas tran trr trig v($node) val=$&lo rise=1 td=200n targ v($node) val=$&hi rise=1 td=200n
  meas tran tff trig v($node) val=$&hi fall=1 td=200n targ v($node) val=$&lo fall=1 td=200n
  if trr > tee
    let tee = trr
  end
  if tff > tee
    let tee = tff
  end
end
let tes = 0
foreach node s1 s2
  meas tran trr trig v($node) val=$&lo rise=1 td=200n targ v($node) val=$&hi rise=1 td=200n
  meas tran tff trig v($node) val=$&hi fall=1 td=200n targ v($node) val=$&lo fall=1 td=200n
  if trr > tes
    let tes = trr
  end
  if tff > tes
    let tes = tff
  end
end
let t_edge_p_ns = 1e9*tep
let t_edge_e_ns = 1e9*tee
let t_edge_s_ns = 1e9*tes
echo "t_edge_p_ns = $&t_edge_p_ns"
echo "t_edge_e_ns = $&t_edge_e_ns"
echo "t_edge_s_ns = $&t_edge_s_ns"

meas tran iavg avg i(vdd) from=120n to=320n
let i_clk_ua = -1e6*iavg
echo "i_clk_ua = $&i_clk_ua"
.endc
.end
