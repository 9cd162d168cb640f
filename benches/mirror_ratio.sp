* Rajir mirror ratio at the ends of the signal range

.include build/xschem/rajir_bias.spice

* Supply, and vbpc from the bias leaf with 200 nA into iamp
vdd vdd 0 {vdd}
iamp vdd iamp 200n
xbias vdd 0 iamp vbn vbpc rajir_bias

* IS drawn from x through an ammeter, with the injection drain's Norton parts
xmirror vdd xm imir vbpc rajir_mirror
vis xm x 0
is x 0 15n
rsource x 0 1g
csource x 0 20f

* Small-signal probe into x, idle in the sweep
iprobe 0 x dc 0 ac 1

* Output held at the integrator's mid level through 1 kohm
vint imir_a 0 0.25
rint imir_a imir 1k

.control
set num_threads=1

* Smallest and full-scale IS
echo "sweeping IS over 15 nA and 180 nA"
dc is 15n 180n 165n
let ratio = i(vis) / i(vint)
let error_pct = abs(8 / ratio - 1) * 100
let ratio_low = ratio[0]
let ratio_high = ratio[1]
let error_low = error_pct[0]
let error_high = error_pct[1]
let worst = vecmax(error_pct)
echo "ratio_15n = $&ratio_low"
echo "ratio_180n = $&ratio_high"
echo "error_15n_pct = $&error_low"
echo "error_180n_pct = $&error_high"
echo "ratio_error_pct = $&worst"

* Capacitance on x at 5 nA, the bench's 20 fF taken off, and the input pole's time constant
echo "probing x at 5 nA and 1 kHz"
alter is dc=5n
ac lin 1 1k 1k
let admittance = 1 / v(x)
let x_cap = imag(admittance) / (2 * pi * 1k) - 20f
let x_cap_ff = x_cap * 1e15
let x_tau_us = x_cap / real(admittance) * 1e6
echo "x_cap_ff = $&x_cap_ff"
echo "x_tau_us = $&x_tau_us"
.endc
.end
