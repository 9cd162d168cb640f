* Thermal VOx bolometer for testbenches

* The resistance follows RB = R0 exp(Ea/kT), written against its value at 300 K, with
* Ea/k = -tcr * (300 K)^2 (Ea = 0.1551 eV for -2.0 %/K). T is the simulator temperature plus
* the scene's rise (node scene, in kelvin) plus the self-heating rise (node heat, in kelvin).
* Heat flows out through gth (the publication's Table 1) into cth (assumed, 10 ms with gth).
* Every element is noiseless, so benches see no bolometer noise.
.subckt rajir_bolometer p n scene heat rohm r300=200k tcr=-0.02 gth=0.5e-8 cth=5e-11 cpix=30f
.param ea_over_k = {-tcr * 300 * 300}

* Conductance, and the resistance in ohms as volts for the testbench to read
.func conductance() {1 / r300} * exp(-{ea_over_k} * (1 / (temper + 273.15 + v(scene) + v(heat)) - 1 / 300))
brb rohm 0 v = 1 / conductance()

* Electrical branch and pixel capacitance
bel p n i = v(p, n) * conductance()
cpix p n {cpix}

* Thermal node: Joule heat in, conduction out
bjoule 0 heat i = v(p, n) * v(p, n) * conductance()
cth heat 0 {cth}
gth heat 0 heat 0 {gth}
.ends rajir_bolometer
