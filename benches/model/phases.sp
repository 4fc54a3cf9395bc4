phase generator with the comparator deciding 1 mV, for the shortest second phase
.param tperiod={1/fclk}
.csparam supply={vdd}
.csparam period={1/fclk}

vss vss 0 0
vdda vdd 0 {vdd}
vpd pd 0 0

* clock through a kit buffer, clk_en high from the start
vclk csrc 0 pulse(0 {vdd} 0 1n 1n {tperiod/2-1n} {tperiod})
xclk clk csrc vdd vss sg13g2_buf_4
xwclk clk vss cparasitic c=30f
ven ensrc 0 {vdd}
xen clk_en ensrc vdd vss sg13g2_buf_4
* bias from the macro's own bias block at the corner, as in the macro; unused outputs sink from vdd
vben ben 0 {vdd}
xbias ben vdd vdd ibc ibp vdd vss bias

* second integrator outputs through 1 kohm, 1 mV apart
vap ap 0 0.5505
van an 0 0.5495
rap ap inp 1k
ran an inn 1k
xwinp inp vss cparasitic c=50f
xwinn inn vss cparasitic c=50f

xph clk clk_en done p1 p1b p2 p2b latch ibp vdd vss phase_gen
xcmp inp inn outp outn done latch ibc pd vdd vss comparator
xff1 outp q1 q1b p1b p1 vdd vss feedback_ff

* switch gates and wiring of the macro's phase lines
xwp1 p1 vss cparasitic c=150f
xwp1b p1b vss cparasitic c=150f
xwp2 p2 vss cparasitic c=150f
xwp2b p2b vss cparasitic c=150f
xwlat latch vss cparasitic c=30f
xwdone done vss cparasitic c=30f

.control
set num_threads=1
save v(p2) v(clk)
tran 0.1n 620n
let half = supply/2
let shortest = 1
foreach k 2 3
  meas tran trise when v(p2)=$&half rise=$k
  meas tran tfall when v(p2)=$&half fall=1 td=$&trise
  let width = tfall - trise
  if width < shortest
    let shortest = width
  end
end
let p2_ns = shortest*1e9
echo "p2_width_ns = $&p2_ns"
.endc
.end
