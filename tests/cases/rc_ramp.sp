* constant current into a capacitor: 1 uA on 1 nF ramps at 1 V/ms
i1 0 ramp dc 1u
c1 ramp 0 1n ic=0
r1 ramp 0 1e12
.control
tran 10u 1m uic
let slope = deriv(v(ramp))
write ramp_binary.raw v(ramp)
set filetype=ascii
write ramp_ascii.raw v(ramp)
.endc
.end
