bias start-up from zero state and on a slow supply ramp

* case a: supply present, every node at zero, enable rising at 2 ns
vsupa vdda 0 {vdd}
vena ena_in 0 pwl(0 0 2n 0 3n {vdd})
xbufa ena ena_in vdda 0 sg13g2_buf_4
xbiasa ena oa1 oa2 oa3 oa4 vdda 0 bias

* case b: supply ramp over 100 us with enable tied high
vsupb vddb 0 pwl(0 0 100u {vdd})
renb enb_in vddb 1k
xbufb enb enb_in vddb 0 sg13g2_buf_4
xbiasb enb ob1 ob2 ob3 ob4 vddb 0 bias

* case c: the same ramp, enable raised at 110 us
vsupc vddc 0 pwl(0 0 100u {vdd})
venc enc_in 0 pwl(0 0 110u 0 110.001u {vdd})
xbufc enc enc_in vddc 0 sg13g2_buf_4
xbiasc enc oc1 oc2 oc3 oc4 vddc 0 bias

* receiving diodes, ammeters and routing load
.subckt load out vdd vss
vsense diode out 0
* 4u/1u puts the output near vdd - 0.55 V at 10 uA, as a receiving mirror would
xdiode diode diode vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xwire out vss cparasitic c=60f
.ends load
xla1 oa1 vdda 0 load
xla2 oa2 vdda 0 load
xla3 oa3 vdda 0 load
xla4 oa4 vdda 0 load
xlb1 ob1 vddb 0 load
xlb2 ob2 vddb 0 load
xlb3 ob3 vddb 0 load
xlb4 ob4 vddb 0 load
xlc1 oc1 vddc 0 load
xlc2 oc2 vddc 0 load
xlc3 oc3 vddc 0 load
xlc4 oc4 vddc 0 load

.control
set num_threads=1
save v(ena) v(enc) v(vddb) v(vddc) i(vsupa) i(vsupc) i(v.xla1.vsense) i(v.xla2.vsense) i(v.xla3.vsense) i(v.xla4.vsense) i(v.xlb1.vsense) i(v.xlb2.vsense) i(v.xlb3.vsense) i(v.xlb4.vsense) i(v.xlc1.vsense) i(v.xlc2.vsense) i(v.xlc3.vsense) i(v.xlc4.vsense)
tran 2n 130u 0 5n uic
let n = length(time) - 1
let vfinal = v(vddb)[n]
let half = vfinal / 2
let v95 = 0.95 * vfinal

* event times
let ta = vecmin(time + (v(ena) lt half))
let tb = vecmin(time + (v(vddb) lt v95))
let tc = vecmin(time + (v(enc) lt half))

* last time outside 1 % of the final current
let start_us = 0
foreach case a b c
  foreach out 1 2 3 4
    let current = i(v.xl{$case}{$out}.vsense)
    let final = current[n]
    let outside = abs(current - final) gt 0.01 * abs(final)
    let last = vecmax(outside * time)
    let settle = (last - t{$case}) * 1e6
    if final lt 1e-6
      let settle = 1e3
    end
    if settle gt start_us
      let start_us = settle
    end
  end
end
print start_us

let ibias_ua = i(v.xla1.vsense)[n] * 1e6
print ibias_ua

* supply current with loads, running and powered down
let idd_ua = -i(vsupa)[n] * 1e6
print idd_ua
let window = (time gt 104u) * (time lt 109u)
let ioff_ua = -1e6 * mean(window * i(vsupc)) / mean(window)
print ioff_ua
.endc
.end
