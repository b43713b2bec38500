lulad converter loop gain, broken at pg
.include ../spice/lulad_vtoi.spice
.include ../spice/lulad_mirror.spice

* blocks drawn outside the core, from their extraction where a configuration does not list them
.include ../build/merged/lulad_sinkgate.spice
.include ../build/merged/lulad_railgen.spice

* supplies and code 16
VDD vdd 0 {vdd}
V9 v9 0 {v9}
V6 v6 0 {v6}
VREF vref 0 {vref}
VT4 t4 0 {vdd}

* The loop is broken twice, in two identical copies, for Middlebrook's double injection:
* copy v takes a series voltage, copy i a shunt current. Both keep the closed loop's operating point.

* voltage injection
XVV vdd 0 vref pav fbv itailv d1v suv lulad_vtoi
XMV vdd 0 pbv fbv 0 0 0 0 t4 itailv i9av i9bv i9cv i6av i6bv i6cv nbiasv ncasv holdv lulad_mirror
XSV vdd 0 vref d1v suv nbiasv ncasv holdv lulad_sinkgate
XG9V v9 0 i9av i9bv i9cv vbias9v lulad_railgen
XG6V v6 0 i6av i6bv i6cv vbias6v lulad_railgen
VINJ pbv pav dc 0 ac 1

* current injection
XVI vdd 0 vref pai fbi itaili d1i sui lulad_vtoi
XMI vdd 0 pbi fbi 0 0 0 0 t4 itaili i9ai i9bi i9ci i6ai i6bi i6ci nbiasi ncasi holdi lulad_mirror
XSI vdd 0 vref d1i sui nbiasi ncasi holdi lulad_sinkgate
XG9I v9 0 i9ai i9bi i9ci vbias9i lulad_railgen
XG6I v6 0 i6ai i6bi i6ci vbias6i lulad_railgen
VPRB pbi pai dc 0
IINJ 0 pbi dc 0 ac 1

.control
set num_threads=1
save v(fbv) v(fbi) v(vref) v(pav) v(pbv) i(vprb)
op
let fberr = abs(v(fbv)/v(vref)-1) + abs(v(fbi)/v(vref)-1)
if fberr gt 0.02
  echo "error: operating point is not the converter's on state"
  quit 1
end

ac dec 20 1 10g
let tv = -v(pav)/v(pbv)
let ti = i(vprb)/(1-i(vprb))
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)

meas ac funity when tdb=0 fall=1
meas ac phunity find tph at=funity
let phase_margin_deg = 180 + phunity
print phase_margin_deg

* with no -180 degree crossing below 10 GHz the attenuation at 10 GHz is printed, a lower bound on the gain margin
if vecmin(tph) lt -180
  meas ac f180 when tph=-180 fall=1
  meas ac g180 find tdb at=f180
  let gain_margin_db = -g180
else
  let gain_margin_db = -tdb[length(tdb)-1]
  echo "note: phase stays above -180 degrees, gain margin is a lower bound"
end
print gain_margin_db
print funity
.endc
.end
