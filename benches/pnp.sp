Licurve pnp delta VBE bench
.include blocks/licurve_pnp.spice

* CORE FEEDS
* Equal 7 uA currents, as the core mirror gives Q1 and Q2 at 27 C, each with the 100 MOhm output
* resistance of a cascoded mirror. Q3 is fed the same.
vsup vdd 0 {vdd}
i1 vdd e1 7u
r1 vdd e1 100meg
i2 vdd e2 7u
r2 vdd e2 100meg
i3 vdd e3 7u
r3 vdd e3 100meg

xdut e1 e2 e3 0 licurve_pnp

* THERMAL VOLTAGE
bvt vt 0 v = (temper + 273.15) * 8.617333e-5

.control
set num_threads=1
op
let dvbe_mv = (v(e1) - v(e2)) * 1e3
let dvbe_ratio = (v(e1) - v(e2)) / (v(vt) * ln(8))
let vt_mv = v(vt) * 1e3
print dvbe_mv
print dvbe_ratio
print vt_mv
.endc
.end
