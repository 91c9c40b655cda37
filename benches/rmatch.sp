Licurve rmatch R2A to R2B ratio bench
.include blocks/licurve_rmatch.spice

* SOURCES
* Each end of R2 is fed as the core mirror feeds it, with about 0.3 uA (VBE over R2) and a finite output resistance
ia 0 a 0.3u
ra a 0 1g
ib 0 b 0.3u
rb b 0 1g

xdut a b e2 rd 0 licurve_rmatch

.control
set num_threads=1
op
let r2_ratio_ppm = (v(a)/v(b) - 1)*1e6
print r2_ratio_ppm
.endc
.end
