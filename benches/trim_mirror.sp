* trim_mirror: the sourcing mirror of a trim DAC at one and at 63 units, output at 0.6 V

.option klu

xdut ref out vdd_trim trim_mirror
vdd vdd_trim 0 dc {vdd}
isink ref 0 dc 1.6e-09
vout out 0 dc 0.6

* one unit, then 63, on the same mismatch sample
.control
op
let gain1_pct = 100 * i(vout) / 1.6e-09
print gain1_pct
alter isink dc = 1.008e-07
op
let gain63_pct = 100 * i(vout) / 1.008e-07
let diode_v = v(ref)
print gain63_pct diode_v
.endc

.end
