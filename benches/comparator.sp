comparator resolution with 1 mV at both ends of the second integrator range

.param tlatch=20n
.param tperiod={1/fclk}
.csparam supply={vdd}
.csparam period={1/fclk}

* supplies
vss vss 0 0
vdda vdd 0 {vdd}
vpd pd 0 pwl(0 0 260n 0 261n {vdd})
vben ben 0 pwl(0 {vdd} 260n {vdd} 261n 0)

* latch edge through a kit buffer, high for 30 ns of each period like the time-out
vlatch lsrc 0 pulse(0 {vdd} {tlatch} 1n 1n 30n {tperiod})

* four cases: common mode 0.2 V and 0.9 V, differential +1 mV and -1 mV
.subckt case lsrc vdd vss pd ben vcm=0.55 vdf=1m
vdut vddut 0 {vdd}
vp sp 0 {vcm+vdf/2}
vn sn 0 {vcm-vdf/2}
* second integrator outputs, about 1 kohm closed-loop output resistance
rp sp inp 1k
rn sn inn 1k
xwp inp vss cparasitic c=50f
xwn inn vss cparasitic c=50f
xlb latch lsrc vdd vss sg13g2_buf_4
xwl latch vss cparasitic c=30f
* the bias block, stopped in power-down as in the macro
xbias ben vdd vdd ibias pbias vdd vss bias
xdut inp inn outp outn done latch ibias pd vddut vss comparator
* wire loads and the real loads on the outputs
xwop outp vss cparasitic c=20f
xwon outn vss cparasitic c=20f
xwd done vss cparasitic c=30f
xff1 outp q qb vss vdd vdd vss feedback_ff
xphase vss vss done p1 p1b p2 p2b plat pbias vdd vss phase_gen
.ends case

xhp lsrc vdd vss pd ben case vcm=0.9 vdf=1m
xhn lsrc vdd vss pd ben case vcm=0.9 vdf=-1m
xlp lsrc vdd vss pd ben case vcm=0.2 vdf=1m
xln lsrc vdd vss pd ben case vcm=0.2 vdf=-1m

* input node current with the inputs at the ends of the range, 0.95 V and 0.15 V
xext lsrc vdd vss pd ben case vcm=0.55 vdf=0.8

* held in power-down from the start with its bias block off, for the static current
vpdh pdh 0 {vdd}
xoff lsrc vdd vss pdh vss case vcm=0.9 vdf=0

.control
set num_threads=1
save v(lsrc) v(pd) v(xhp.latch) v(xhp.done) v(xhp.outp) v(xhp.outn) v(xhp.inp) v(xhp.inn) v(xhn.latch) v(xhn.done) v(xhn.outp) v(xhn.outn) v(xhn.inp) v(xhn.inn) v(xlp.latch) v(xlp.done) v(xlp.outp) v(xlp.outn) v(xlp.inp) v(xlp.inn) v(xln.latch) v(xln.done) v(xln.outp) v(xln.outn) v(xln.inp) v(xln.inn) i(v.xhp.vdut) i(v.xhn.vdut) i(v.xlp.vdut) i(v.xln.vdut) i(v.xoff.vdut) @n.xext.xdut.xpdp.nsg13_lv_pmos[ids] @n.xext.xdut.xpdn.nsg13_lv_pmos[ids] v(xext.latch) v(xhp.xdut.xp) v(xhp.xdut.xn) v(xhn.xdut.xp) v(xhn.xdut.xn) v(xlp.xdut.xp) v(xlp.xdut.xn) v(xln.xdut.xp) v(xln.xdut.xn) v(xext.xdut.xp) v(xext.xdut.xn)
tran 0.1n 450n

let half = supply/2
let worst = 0
let wrong = 0
let tcheck = 20n + 19n

* resolution of each case, and its sign
foreach name xhp xlp xhn xln
  let tl = -1
  let td = -1
  let vp = -10
  let vn = -10
  let vinp = 0
  let vinn = 0
  meas tran tl when v({$name}.latch)=$&half rise=1
  meas tran td when v({$name}.done)=$&half rise=1
  meas tran vp find v({$name}.outp) at=tcheck
  meas tran vn find v({$name}.outn) at=tcheck
  meas tran vinp find v({$name}.inp) at=tl
  meas tran vinn find v({$name}.inn) at=tl
  let resolve = (td - tl) * 1e9
  echo "$name resolves in $&resolve ns, outp $&vp V, outn $&vn V"
  if tl < 0 | td < 0 | vp < -5 | vn < -5
    let wrong = wrong + 1
  end
  if resolve > worst
    let worst = resolve
  end
  if (vp - vn) * (vinp - vinn) <= 0 | abs(vp - vn) < half
    let wrong = wrong + 1
  end
end
echo "wrong_decisions = $&wrong"
if wrong = 0
  echo "resolve_ns = $&worst"
end

* lowest latch node, from 5 ns before the latch edge until the nodes part by half the supply
let lowest = 10
let unsplit = 0
foreach name xhp xhn xlp xln xext
  let tl = -1
  let tsplit = -1
  let lowp = 10
  let lown = 10
  let parted = abs(v({$name}.xdut.xp) - v({$name}.xdut.xn))
  meas tran tl when v({$name}.latch)=$&half rise=1
  let tfrom = tl - 5n
  meas tran tsplit when parted=$&half rise=1 from=$&tl
  meas tran lowp min v({$name}.xdut.xp) from=$&tfrom to=$&tsplit
  meas tran lown min v({$name}.xdut.xn) from=$&tfrom to=$&tsplit
  let low = min(lowp, lown)
  echo "$name latch nodes reach $&low V before they part"
  if tl < 0 | tsplit < tl | low > 5
    let unsplit = unsplit + 1
  end
  if low < lowest
    let lowest = low
  end
end
echo "latch_unresolved = $&unsplit"
if unsplit = 0
  echo "latch_min_v = $&lowest"
end

* supply current over one period, while the latch is high, and in power-down
let tend = 10n + period
let idd_worst = 0
let idd_latch_worst = 0
foreach name xhp xhn xlp xln
  let iavg = 1
  let ilatch = 1
  let tl = -1
  meas tran tl when v({$name}.latch)=$&half rise=1
  let tfall = tl + 30n
  meas tran iavg avg i(v.{$name}.vdut) from=10n to=$&tend
  meas tran ilatch avg i(v.{$name}.vdut) from=$&tl to=$&tfall
  if -iavg > idd_worst
    let idd_worst = -iavg
  end
  if -ilatch > idd_latch_worst
    let idd_latch_worst = -ilatch
  end
end
let ipd = 1
let tpdend = 100n + period
meas tran ipd avg i(v.xoff.vdut) from=100n to=$&tpdend
let idd_ua = idd_worst * 1e6
let idd_latch_ua = idd_latch_worst * 1e6
let pd_na = abs(ipd) * 1e9
echo "idd_ua = $&idd_ua"
echo "idd_latch_ua = $&idd_latch_ua"
echo "pd_current_na = $&pd_na"

* the current into each low-impedance input node must stay positive
meas tran idiode min @n.xext.xdut.xpdp.nsg13_lv_pmos[ids] from=10n to=250n
let diode_ua = idiode * 1e6
echo "input_diode_min_ua = $&diode_ua"
.endc

.end
