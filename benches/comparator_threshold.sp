comparator trip point, stiff and floating input
.param v0s=0.4 v0a=0.4 v0b=0.4 vstep=0.35

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vpd pd 0 0
Xb nbias pbias pd vdd 0 bias
Xcn nbias 0 cparasitic c=1.5p
Xcp pbias vdd cparasitic c=0.5p

* LOGIC INPUTS
Vclk clksrc 0 pulse(0 {vdd} 20n 1n 1n 37.5n 307.7n)
Rclk clksrc clk 50
Ven ensrc 0 pwl(0 {vdd} 400n {vdd} 401n 0)
Ren ensrc en 50
* The equalizer is released one clock before the deciding edge, as RAMP_INT drops in a lock
Veq eqsrc 0 pwl(0 0 101n 0 102n {vdd} 288.7n {vdd} 289.7n 0)
Req eqsrc eq 50

* STIFF INPUT
Vrs refs 0 0.4
Rrs refs inns 100
Vis ins 0 pwl(0 {vstep} 100n {vstep} 101n {v0s})
Ris ins inps 100
Vsup vdd vdds 0
Xs inps inns clk en eq outs nbias pbias vdds 0 comparator
Cls outs 0 5f

* FLOATING ON CODE 9 (4.1 PF)
Vra refa 0 0.4
Rra refa inna 100
Via ina 0 pwl(0 {vstep} 100n {vstep} 101n {v0a})
Ria ina sa 100
Sa sa inpa hold 0 sw
Xca inpa 0 cap_cmim w=52.2u l=52.2u
Xa inpa inna clk en eq outa nbias pbias vdd 0 comparator
Cla outa 0 5f

* FLOATING ON CODE 24 (5.9 PF)
Vrb refb 0 0.4
Rrb refb innb 100
Vib inb 0 pwl(0 {vstep} 100n {vstep} 101n {v0b})
Rib inb sb 100
Sb sb inpb hold 0 sw
Xcb inpb 0 cap_cmim w=62.7u l=62.7u
Xbb inpb innb clk en eq outb nbias pbias vdd 0 comparator
Clb outb 0 5f

* The bench's own switch opens 48 ns before the deciding clock edge at 327.7 ns.
Vhold hold 0 pwl(0 1 280n 1 281n 0)
.model sw sw vt=0.5 vh=0.1 ron=100 roff=1e13

.option method=gear reltol=1e-4
.nodeset v(pbias)=0.6 v(nbias)=0.45 v(xb.nc)=0.3 v(xb.xb)={vdd}
.ic v(outs)=0 v(outa)=0 v(outb)=0
.save v(outs) v(outa) v(outb) v(clk) v(vdd) i(vsup)
.control
* Each trip is searched from 0.395 V to 0.405 V in eleven halvings, the 4.9 uV grid of twelve halvings of
* 20 mV. A trip at the end of the range is no measurement.
set los = 0.395
set his = 0.405
set loa = 0.395
set hia = 0.405
set lob = 0.395
set hib = 0.405
let n = 0
while n < 11
  let ms = ($los + $his)/2
  let ma = ($loa + $hia)/2
  let mb = ($lob + $hib)/2
  alterparam v0s = $&ms
  alterparam v0a = $&ma
  alterparam v0b = $&mb
  reset
  tran 0.1n 380n
  meas tran os find v(outs) at=375n
  meas tran oa find v(outa) at=375n
  meas tran ob find v(outb) at=375n
  meas tran vh find v(vdd) at=375n
  if os > vh/2
    set his = $&ms
  else
    set los = $&ms
  end
  if oa > vh/2
    set hia = $&ma
  else
    set loa = $&ma
  end
  if ob > vh/2
    set hib = $&mb
  else
    set lob = $&mb
  end
  let n = n + 1
end
let ths = ($los + $his)/2
let tha = ($loa + $hia)/2
let thb = ($lob + $hib)/2
if abs(ths - 0.4) > 4.95m | abs(tha - 0.4) > 4.95m | abs(thb - 0.4) > 4.95m
  echo comparator trip outside the search range
  let ths = trip_outside_search_range
end
let threshold_mv = (ths - 0.4)*1000
let shift9_mv = (tha - ths)*1000
let shift24_mv = (thb - ths)*1000
let shift_mv = max(abs(shift9_mv), abs(shift24_mv))
print threshold_mv shift9_mv shift24_mv shift_mv

* DELAY AND CURRENTS, 1 MV ABOVE THE TRIP POINT
let ms = ths + 1m
alterparam v0s = $&ms
reset
tran 0.1n 720n
meas tran vh find v(vdd) at=375n
let vhalf = vh/2
meas tran tclk when v(clk)=$&vhalf rise=2
meas tran tout when v(outs)=$&vhalf rise=1 from=$&tclk
meas tran ien avg i(vsup) from=200n to=270n
meas tran ioff avg i(vsup) from=500n to=630n
meas tran outoff find v(outs) at=710n
let delay_ns = (tout - tclk)*1e9
let ien_ua = ien*1e6
let ioff_na = ioff*1e9
let out_disabled = outoff
print delay_ns ien_ua ioff_na out_disabled
.endc
.end
