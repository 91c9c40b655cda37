Licurve noise bench
.include blocks/licurve.spice

* SUPPLY AND PINS
vsup vsupply 0 {vdd} ac 1
rsup vsupply vdd 1
vrange rangein 0 0
rrange rangein range 1k
vt0 t0in 0 0
vt1 t1in 0 0
vt2 t2in 0 0
vt3 t3in 0 0
vt4 t4in 0 {vdd}
rt0 t0in trim0 1k
rt1 t1in trim1 1k
rt2 t2in trim2 1k
rt3 t3in trim3 1k
rt4 t4in trim4 1k

xdut vdd 0 vref range trim0 trim1 trim2 trim3 trim4 licurve
cload vref 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
let va = v(xdut.a)
let vb = v(xdut.b)
if (va < 0.4) or (abs(va - vb) > 0.005)
  echo noise: core not in its operating state
  quit 1
end

* OUTPUT NOISE
* The default sparse solver stays on here because KLU breaks the noise analysis.
noise v(vref) vsup dec 20 10 10meg
setplot noise1
wrdata noise.txt onoise_spectrum
let vn_density = -1
let k = 0
while k < length(frequency) - 1
  if (frequency[k] <= 1e4) and (frequency[k+1] >= 1e4)
    let x = (log10(1e4) - log10(frequency[k])) / (log10(frequency[k+1]) - log10(frequency[k]))
    let vn_density = 10^(log10(onoise_spectrum[k]) + x*(log10(onoise_spectrum[k+1]) - log10(onoise_spectrum[k])))
    break
  end
  let k = k + 1
end
if vn_density <= 0
  echo noise: no density at 10 kHz
  quit 1
end
let vn_10k_nv = vn_density*1e9
print vn_10k_nv
.endc
.end
