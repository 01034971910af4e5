* mirror_ratio: m14 with 1 uA into its reference and its output held at 0.6 V

.option klu

xdut ref out 0 m14
iref 0 ref dc 1e-06
vout out 0 dc 0.6

.control
op
let ratio = -i(vout) / 1e-06
let ref_v = v(ref)
print ratio ref_v
.endc

.end
