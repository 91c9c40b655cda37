Licurve input pair offset bench
.include blocks/licurve_inpair.spice

* CORE NODES
* A and B follow VBE of Q1 (about -2 mV/K) and are seen through the core's own impedance.
vdiff vd 0 0
bcm vc 0 v = 0.62 - 2m*(temper - 27)
ea ain vc vd 0 0.5
eb bin vc vd 0 -0.5
rsa ain a 10k
rsb bin b 10k

* DRAINS AND TAIL
* The input cascodes hold both drains at one VGS of the tail diode, 0.50 to 0.61 V over the corners.
vla la 0 0.55
vlb lb 0 0.55
rla la da 1
rlb lb db 1
itail tail 0 2.7u

xdut a b da db tail 0 licurve_inpair

.control
set num_threads=1

* CURRENT BALANCE
* A 10 uV step stays well inside the pair's linear range, so two operating points give the crossing.
op
let imbalance_zero = i(vla) - i(vlb)
alter vdiff dc = 1e-5
op
let imbalance_step = i(vla) - i(vlb)
let gm_diff = (imbalance_step - op1.imbalance_zero) / 1e-5
if abs(gm_diff) < 1e-6
  echo inpair: pair carries no differential gain
  quit 1
end
let offset_uv = abs(op1.imbalance_zero / gm_diff) * 1e6
print offset_uv
.endc
.end
